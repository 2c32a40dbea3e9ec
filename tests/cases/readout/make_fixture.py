"""Writes readout.dat beside this file from synthetic piecewise-linear waveforms on the timing of
benches/readout.sp at 1.2 V, so that every figure the post script prints can be worked out by hand.
Run from the project's root."""

import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/readout")
DECK = Path("benches/readout.sp")
VDD = 1.2
PS = 1e-12
UA = 1e-6
STOP = 1900.0
TR = 20.0
NAMES = ("v(r0)", "v(sae)", "v(pcb)", "v(blb1)", "v(xro1.sn)", "v(dout1)", "v(blb0)", "v(xro0.sn)", "v(dout0)",
         "i(vsink)", "i(vref)")

# R rises through 0.6 V at 300 ps; BLB of column 1 falls from 1.2 V at 310 ps to 0.2 V at 410 ps,
# where the sense inverter's output passes 0.6 V: a decision of 110 ps on a swing of 1.0 V. The sink
# draws 20 uA from 1000 ps and BLB falls 2.5 mV/ps from 1.2 V at 1010 ps, through 1.1 V at 1050 ps
# and 0.2 V at 1410 ps: 7.2 fC over 0.9 V, 8 fF. The reference cell draws 80 uA, so the hand
# estimate is 8 fF x 1.0 V / 80 uA = 100 ps and the ratio 1.1.
DECISION = 410.0
SINK = 20.0
SINK_SLOPE = 0.0025
READ_CURRENT = 80.0
# DOUT's largest distance from its rail after SAE falls: column 1 dips at 1300 ps, column 0 rises
# as the precharge returns
DIP = {1: 0.05, 0: 0.08}
FIGURES = {"decision_ps": 110.0, "errors": 0, "hold_mv": 80.0, "cblb_ff": 8.0, "iread_ua": 80.0,
           "decision_swing_mv": 1000.0, "decision_hand_ps": 100.0, "decision_ratio": 1.1}


def pulse(rises: float, falls: float, low: float = 0.0, high: float = VDD) -> list:
    return [(0.0, low), (rises - TR / 2, low), (rises + TR / 2, high), (falls - TR / 2, high), (falls + TR / 2, low),
            (STOP, low)]


def waves(decision: float = DECISION, dip=DIP, dout_starts=(0.0, VDD), read_current: float = READ_CURRENT,
          sink_slope: float = SINK_SLOPE) -> dict[str, list]:
    # the sink runs to 1500 ps; BLB stops at 0 V if it gets there first
    sunk = min(1010.0 + VDD / sink_slope, 1500.0)
    floor = VDD - sink_slope * (sunk - 1010.0)
    return {
        "v(r0)": pulse(300.0, 600.0),
        "v(sae)": pulse(350.0, 500.0),
        "v(pcb)": [(0.0, 0.0), (240.0, 0.0), (260.0, VDD), (610.0, VDD), (630.0, 0.0), (940.0, 0.0), (960.0, VDD),
                   (1540.0, VDD), (1560.0, 0.0), (STOP, 0.0)],
        "v(blb1)": [(0.0, VDD), (310.0, VDD), (decision, 0.2), (decision + 20.0, 0.0), (620.0, 0.0), (700.0, VDD),
                    (1010.0, VDD), (sunk, floor), (1550.0, floor), (1650.0, VDD), (STOP, VDD)],
        "v(xro1.sn)": [(0.0, 0.0), (decision - 10.0, 0.0), (decision + 10.0, VDD), (640.0, VDD), (660.0, 0.0),
                       (STOP, 0.0)],
        "v(dout1)": [(0.0, dout_starts[0]), (440.0, dout_starts[0]), (460.0, VDD), (1290.0, VDD),
                     (1300.0, VDD - dip[1]), (1310.0, VDD), (STOP, VDD)],
        "v(blb0)": [(0.0, VDD), (STOP, VDD)],
        "v(xro0.sn)": [(0.0, 0.0), (STOP, 0.0)],
        "v(dout0)": [(0.0, dout_starts[1]), (420.0, dout_starts[1]), (440.0, 0.0), (610.0, 0.0), (620.0, dip[0]),
                     (630.0, 0.0), (STOP, 0.0)],
        "i(vsink)": [(0.0, 0.0), (990.0, 0.0), (1010.0, SINK * UA), (1490.0, SINK * UA), (1510.0, 0.0), (STOP, 0.0)],
        "i(vref)": [(0.0, 0.0), (290.0, 0.0), (310.0, -read_current * UA), (590.0, -read_current * UA),
                    (610.0, 0.0), (STOP, 0.0)],
    }


def table(shapes: dict[str, list]) -> str:
    grid = sorted({when for points in shapes.values() for when, _ in points})
    time = np.array(grid)
    columns = [time * PS] + [np.interp(time, [when for when, _ in shapes[name]], [value for _, value in shapes[name]])
                             for name in NAMES]
    rows = np.column_stack(columns)
    title = f"# synthetic waveforms on the timing of {DECK}, written by {HERE / 'make_fixture.py'}"
    header = " ".join(("time",) + NAMES)
    return "\n".join([title, header] + [" ".join(f"{value:.10g}" for value in row) for row in rows]) + "\n"


def write(folder: Path, **changes) -> None:
    (folder / "readout.dat").write_text(table(waves(**changes)))


def main() -> int:
    write(HERE)
    print(f"wrote {HERE / 'readout.dat'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes readout.dat and run.log beside this file: synthetic piecewise-linear waveforms in the order of
benches/readout.sp at 1.2 V, and ngspice's meas lines for them, so that every figure the post script
prints can be worked out by hand. Run from the project's root."""

import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/readout")
DECK = Path("benches/readout.sp")
VDD = 1.2
PS = 1e-12
UA = 1e-6
STOP = 2500.0
TR = 20.0
NAMES = ("v(r0)", "v(sae)", "v(pcb)", "v(blb1)", "v(xro1.sn)", "v(dout1)", "v(blb0)", "v(xro0.sn)", "v(dout0)",
         "v(blbs)", "i(vsink)", "i(vref)")

# the control's edges through vdd/2: precharge off at 1000 ps, R up at 1100 ps, SAE from 1300 to
# 1500 ps, precharge back at 1800 ps
OFF, READ, SENSE, LATCH, RESTORE = 1000.0, 1100.0, 1300.0, 1500.0, 1800.0

# BLB of column 1 falls from 1.2 V at 1110 ps to 0.2 V at 1210 ps, where the sense inverter's output
# passes 0.6 V: a decision of 110 ps on a swing of 1.0 V, 290 ps ahead of the latch. The sink draws
# 20 uA from 200 ps and the copy's BLB falls 2.5 mV/ps from 1.2 V at 210 ps, through 1.1 V at
# 250 ps and 0.2 V at 610 ps: 7.2 fC over 0.9 V, 8 fF. The reference cell draws 80 uA, so the hand
# estimate is 8 fF x 1.0 V / 80 uA = 100 ps and the ratio 1.1. BLB comes back through 90 % of vdd
# at 1872 ps.
DECISION = 1210.0
SINK = 20.0
SINK_SLOPE = 0.0025
READ_CURRENT = 80.0
# DOUT's largest distance from its rail after SAE falls: column 1 dips at 2000 ps, column 0 rises
# as the precharge returns
DIP = {1: 0.05, 0: 0.08}
FIGURES = {"decision_ps": 110.0, "margin_ps": 290.0, "sense_ps": 400.0, "errors": 0, "hold_mv": 80.0,
           "cblb_ff": 8.0, "iread_ua": 80.0, "decision_swing_mv": 1000.0, "decision_hand_ps": 100.0,
           "decision_ratio": 1.1, "meas_gap_ps": 0.0}


def pulse(rises: float, falls: float, low: float = 0.0, high: float = VDD) -> list:
    return [(0.0, low), (rises - TR / 2, low), (rises + TR / 2, high), (falls - TR / 2, high), (falls + TR / 2, low),
            (STOP, low)]


def waves(decision: float = DECISION, dip=DIP, dout_starts=(0.0, VDD), read_current: float = READ_CURRENT,
          sink_slope: float = SINK_SLOPE) -> dict[str, list]:
    # the sink runs to 700 ps; BLB stops at 0 V if it gets there first
    sunk = min(210.0 + VDD / sink_slope, 700.0)
    floor = VDD - sink_slope * (sunk - 210.0)
    # DOUT follows the sense output once SAE is high
    follows = max(SENSE + 10.0, decision + 10.0)
    return {
        "v(r0)": pulse(READ, 1700.0),
        "v(sae)": pulse(SENSE, LATCH),
        "v(pcb)": pulse(OFF, RESTORE),
        "v(blb1)": [(0.0, VDD), (1110.0, VDD), (decision, 0.2), (decision + 20.0, 0.0), (RESTORE, 0.0),
                    (1880.0, VDD), (STOP, VDD)],
        "v(xro1.sn)": [(0.0, 0.0), (decision - 10.0, 0.0), (decision + 10.0, VDD), (1840.0, VDD), (1860.0, 0.0),
                       (STOP, 0.0)],
        "v(dout1)": [(0.0, dout_starts[0]), (follows, dout_starts[0]), (follows + 20.0, VDD), (1990.0, VDD),
                     (2000.0, VDD - dip[1]), (2010.0, VDD), (STOP, VDD)],
        "v(blb0)": [(0.0, VDD), (STOP, VDD)],
        "v(xro0.sn)": [(0.0, 0.0), (STOP, 0.0)],
        "v(dout0)": [(0.0, dout_starts[1]), (SENSE, dout_starts[1]), (SENSE + 20.0, 0.0), (1790.0, 0.0),
                     (RESTORE, dip[0]), (1810.0, 0.0), (STOP, 0.0)],
        "v(blbs)": [(0.0, VDD), (210.0, VDD), (sunk, floor), (800.0, floor), (880.0, VDD), (STOP, VDD)],
        "i(vsink)": [(0.0, 0.0), (190.0, 0.0), (210.0, SINK * UA), (690.0, SINK * UA), (710.0, 0.0), (STOP, 0.0)],
        "i(vref)": [(0.0, 0.0), (1090.0, 0.0), (1110.0, -read_current * UA), (1690.0, -read_current * UA),
                    (1710.0, 0.0), (STOP, 0.0)],
    }


def table(shapes: dict[str, list]) -> str:
    grid = sorted({when for points in shapes.values() for when, _ in points})
    time = np.array(grid)
    columns = [time * PS] + [np.interp(time, [when for when, _ in shapes[name]], [value for _, value in shapes[name]])
                             for name in NAMES]
    rows = np.column_stack(columns)
    title = f"# synthetic waveforms in the order of {DECK}, written by {HERE / 'make_fixture.py'}"
    header = " ".join(("time",) + NAMES)
    return "\n".join([title, header] + [" ".join(f"{value:.10g}" for value in row) for row in rows]) + "\n"


def log(decision: float = DECISION, margin: float | None = None) -> str:
    """ngspice's meas lines as the deck prints them; margin, when given, replaces the true one."""
    margin = LATCH - decision if margin is None else margin
    return (f"meas_decision       =  {(decision - READ) * PS:e} targ=  {decision * PS:e} trig=  {READ * PS:e}\n"
            f"meas_margin         =  {margin * PS:e} targ=  {LATCH * PS:e} trig=  {decision * PS:e}\n")


def write(folder: Path, margin: float | None = None, **changes) -> None:
    (folder / "readout.dat").write_text(table(waves(**changes)))
    (folder / "run.log").write_text(log(changes.get("decision", DECISION), margin))


def main() -> int:
    write(HERE)
    print(f"wrote {HERE / 'readout.dat'} and {HERE / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

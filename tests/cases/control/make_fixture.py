"""Writes a synthetic run of the control bench into control/ and one of the precharge bench into
precharge/ beside this file: piecewise-linear waveforms at 1.2 V on the columns that each deck
writes, and the simulator logs with the deck's meas lines, so that every figure the post scripts
print can be worked out by hand. The tests build variants from the same functions. Run from the
project's root."""

from __future__ import annotations

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/control")
VDD = 1.2
PS = 1e-12
FC = 1e-15

# control bench, every time in ps; an edge is a linear ramp of EDGE ps centred on its time
EDGE = 20.0
STOP = 8180.0
CLOCK = (200.0, 4200.0)
TIMES = {
    "we_fall": 4000.0,
    "pcb_rise": 1000.0, "w_fall": 1050.0, "wb_rise": 1040.0, "wen_rise": 1060.0, "wl_rise": 1080.0,
    "r_rise": 1085.0, "wb_fall": 1450.0, "w_rise": 1600.0, "wen_fall": 1750.0, "wl_fall": 1800.0,
    "r_fall": 1810.0, "pcb_fall": 2000.0,
    "read_pcb_rise": 5000.0, "read_r_rise": 5100.0, "sae_rise": 5300.0, "sae_fall": 5450.0,
    "read_r_fall": 5700.0, "read_pcb_fall": 5900.0,
}
# W returns on a slow linear edge, 0 to 100 % over this long
W_EDGE = 100.0
# the bitlines: driven line to 0 V after the cut, back from PCB falling over these spans (0 to 100 %);
# in the read the odd columns' BLB falls to READ_LOW and returns over READ_RISE
BL_RISE = 100.0
BLB_RISE = 120.0
READ_LOW = 0.6
READ_RISE = 60.0

# hand values of the control figures in ps
CONTROL_FIGURES = {
    "pre": 50.0, "lead": 30.0, "restore": 365.0, "wlag": 150.0, "wedge": 80.0, "close": 200.0, "pcon": 190.0,
    "drive": 150.0, "overlap": 250.0, "sense": 350.0,
    # write: BLB back at 90 % at 2000 + 0.9 x 120; read: BLB from 0.6 V to 1.08 V at 5900 + 0.8 x 60
    "cycle": 2108.0 - 200.0, "back": 2090.0 - 200.0,
}
# the deck's meas of the same, off by less than the post script's 1 ps
MEASURED = {"pre": 50.3, "restore": 364.6, "sense": 350.0, "wedge": 80.0, "back": 1890.2}

# precharge bench: capacitances in fF, the sink in A, the undriven line's drift in V
CBL = 8.0
CBLB = 6.0
SINK = 25e-6
COUPLED = 0.2
# write k: PCB falls at FALL[k], the driven line rises linearly from 0 V over RISE[k] starting
# LAG after it, and the pins deliver (1 + ERROR[k] / 100) of the hand charge
PRECHARGE_FALL = (850.0, 2350.0)
LAG = 10.0
RISE = (100.0, 125.0)
ERROR = (4.0, -6.0)
# the undriven line drifts by this much over the driven line's rise
DRIFT = (0.03, -0.05)
SINK_START = (3300.0, 4800.0)
PRECHARGE_STOP = 6200.0
PRECHARGE_MEASURED = {"restore0": 100.4, "restore1": 122.5}
# the restore's level and the charge check's span, as shares of vdd
RESTORED_SHARE = 0.9
LOWER_SHARE = 0.1
SETTLED_SHARE = 0.99


def ramp(time: float, start: float, end: float, span: float = EDGE) -> list[tuple[float, float]]:
    return [(time - span / 2, start), (time + span / 2, end)]


def pulse(rise: float, fall: float) -> list[tuple[float, float]]:
    return ramp(rise, 0.0, VDD) + ramp(fall, VDD, 0.0)


def control_waves(times: dict[str, float] | None = None, w_edge: float = W_EDGE) -> dict[str, list[tuple[float, float]]]:
    """(ps, V) points of every line the post script reads; times overrides TIMES."""
    t = TIMES | (times or {})
    waves = {
        "v(clk)": [(0.0, 0.0)] + pulse(CLOCK[0], 2200.0) + pulse(CLOCK[1], 6200.0),
        "v(we)": [(0.0, VDD)] + ramp(t["we_fall"], VDD, 0.0),
        "v(pcb)": [(0.0, 0.0)] + pulse(t["pcb_rise"], t["pcb_fall"]) + pulse(t["read_pcb_rise"], t["read_pcb_fall"]),
        "v(wen)": [(0.0, 0.0)] + pulse(t["wen_rise"], t["wen_fall"]),
        "v(sae)": [(0.0, 0.0)] + pulse(t["sae_rise"], t["sae_fall"]),
        "v(w0)": [(0.0, VDD)] + ramp(t["w_fall"], VDD, 0.0) + ramp(t["w_rise"], 0.0, VDD, w_edge),
        "v(wb0)": [(0.0, 0.0)] + pulse(t["wb_rise"], t["wb_fall"]),
        "v(wl0)": [(0.0, 0.0)] + pulse(t["wl_rise"], t["wl_fall"]),
        "v(r0)": [(0.0, 0.0)] + pulse(t["r_rise"], t["r_fall"]) + pulse(t["read_r_rise"], t["read_r_fall"]),
    }
    for row in range(1, 8):
        waves[f"v(w{row})"] = [(0.0, VDD)]
        for name in ("wb", "wl", "r"):
            waves[f"v({name}{row})"] = [(0.0, 0.0)]

    # even columns write 0 on BL, odd ones write 1 on BLB and read it back
    on, read_on = t["pcb_fall"], t["read_pcb_fall"]
    for column in range(8):
        driven, rest = ("bl", "blb") if column % 2 == 0 else ("blb", "bl")
        rise = BL_RISE if driven == "bl" else BLB_RISE
        points = [(0.0, VDD)] + ramp(t["wen_rise"] + 40.0, VDD, 0.0, 40.0) + [(on, 0.0), (on + rise, VDD)]
        if driven == "blb":
            points += [(t["read_r_rise"] + 50.0, VDD), (t["sae_rise"] + 100.0, READ_LOW), (read_on, READ_LOW),
                       (read_on + READ_RISE, VDD)]
        waves[f"v({driven}{column})"] = points
        waves[f"v({rest}{column})"] = [(0.0, VDD)]
    return waves


def precharge_waves(rise: tuple[float, float] = RISE, error: tuple[float, float] = ERROR,
                    drift: tuple[float, float] = DRIFT) -> dict[str, list[tuple[float, float]]]:
    """(ps, V) and (ps, A) points of the precharge bench's columns. The pins deliver a constant
    current while the driven line rises, (1 + error) times C x dV of both lines over that rise."""
    waves = {"v(pcb)": [(0.0, 0.0)], "v(wen)": [(0.0, 0.0)], "v(bl)": [(0.0, VDD)], "v(blb)": [(0.0, VDD)],
             "i(vpinbl)": [(0.0, 0.0)], "i(vpinblb)": [(0.0, 0.0)], "i(vsensebl)": [(0.0, 0.0)],
             "i(vsenseblb)": [(0.0, 0.0)]}
    capacitance = {"v(bl)": CBL * FC, "v(blb)": CBLB * FC}
    for write, fall in enumerate(PRECHARGE_FALL):
        begin = fall - 650.0
        driven, rest = ("v(bl)", "v(blb)") if write == 0 else ("v(blb)", "v(bl)")
        waves["v(pcb)"] += pulse(begin, fall)
        waves["v(wen)"] += pulse(begin + 50.0, fall - 150.0)
        low, high = fall + LAG, fall + LAG + rise[write]
        waves[driven] += ramp(begin + 90.0, VDD, 0.0, 40.0) + [(low, 0.0), (high, VDD)]
        waves[rest] += [(low, VDD - drift[write]), (high, VDD)]
        charge = capacitance[driven] * VDD + capacitance[rest] * drift[write]
        current = (1 + error[write] / 100) * charge / (rise[write] * PS)
        for pin, share in (("i(vpinbl)", 0.7), ("i(vpinblb)", 0.3)):
            waves[pin] += [(low - 1.0, 0.0), (low, share * current), (high, share * current), (high + 1.0, 0.0)]

    # each sink drains its line to 0 V at a constant rate while the other line drifts down by COUPLED
    for start, drained, floating, sink in zip(SINK_START, ("v(bl)", "v(blb)"), ("v(blb)", "v(bl)"),
                                              ("i(vsensebl)", "i(vsenseblb)")):
        span = (capacitance[drained] * VDD + capacitance[floating] * COUPLED) / SINK / PS
        waves["v(pcb)"] += pulse(start - 100.0, start + span + 200.0)
        waves[drained] += [(start, VDD), (start + span, 0.0), (start + span + 200.0, 0.0), (start + span + 260.0, VDD)]
        waves[floating] += [(start, VDD), (start + span, VDD - COUPLED), (start + span + 200.0, VDD - COUPLED),
                            (start + span + 260.0, VDD)]
        waves[sink] += [(start - 1.0, 0.0), (start, SINK), (start + span, SINK), (start + span + 1.0, 0.0)]
    return waves


def precharge_figures(rise: tuple[float, float] = RISE, error: tuple[float, float] = ERROR,
                      drift: tuple[float, float] = DRIFT) -> dict[str, float]:
    """Hand values: restore in ps, equal in mV, capacitances in fF, charges in fC, error in %."""
    figures = {"cbl": CBL, "cblb": CBLB}
    equals = []
    for write in (0, 1):
        figures[f"restore{write}"] = LAG + RESTORED_SHARE * rise[write]
        # at the driven line's 90 % the undriven one has come back by 90 % of its drift
        equals.append(abs(VDD * RESTORED_SHARE - (VDD - drift[write] * (1 - RESTORED_SHARE))) * 1e3)
        driven, rest = (CBL, CBLB) if write == 0 else (CBLB, CBL)
        hand = (driven * VDD + rest * drift[write]) * (SETTLED_SHARE - LOWER_SHARE)
        figures[f"hand{write}"] = hand
        figures[f"charge{write}"] = hand * (1 + error[write] / 100)
    figures["restore"] = max(figures["restore0"], figures["restore1"])
    figures["equal"] = max(equals)
    figures["charge_error"] = max(abs(share) for share in error)
    return figures


def deck_names(deck: Path, data: str) -> list[str]:
    block = re.search(rf"wrdata {re.escape(data)}(.*?)\n(?!\+)", deck.read_text(), re.S)[1]
    return block.replace("+", " ").split()


def table(shapes: dict[str, list[tuple[float, float]]], names: list[str], stop: float) -> dict[str, np.ndarray]:
    """Every wave sampled at the union of all breakpoints, in s; a name with no shape stays at 0."""
    grid = sorted({0.0, stop} | {when for points in shapes.values() for when, _ in points if 0 <= when <= stop})
    time = np.array(grid)
    found = {"time": time * PS}
    for name in names:
        points = shapes.get(name.lower(), [(0.0, 0.0)])
        found[name.lower()] = np.interp(time, [when for when, _ in points], [value for _, value in points])
    return found


def write_table(path: Path, waves: dict[str, np.ndarray], note: str = "") -> None:
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + ([note] if note else []) + [" ".join(f"{value:.9g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_log(path: Path, values: dict[str, float], note: str) -> None:
    lines = [note, ""] + [f"meas_{name:<15} =  {value * PS:.6e}" for name, value in values.items()]
    path.write_text("\n".join(lines + ["Note: Simulation executed from .control section", ""]))


def main() -> int:
    runs = (("control", Path("benches/control.sp"), control_waves(), STOP, MEASURED),
            ("precharge", Path("benches/precharge.sp"), precharge_waves(), PRECHARGE_STOP, PRECHARGE_MEASURED))
    for name, deck, shapes, stop, measured in runs:
        folder = HERE / name
        folder.mkdir(parents=True, exist_ok=True)
        names = deck_names(deck, f"{name}.dat")
        unknown = [column for column in names if column.lower() not in shapes]
        if unknown:
            print(f"make_fixture: no wave for {', '.join(unknown)}", file=sys.stderr)
            return 1
        note = f"# synthetic waveforms on the columns of {deck}, written by {HERE / 'make_fixture.py'}"
        write_table(folder / f"{name}.dat", table(shapes, names, stop), note)
        write_log(folder / "run.log", measured, note)
        print(f"wrote {folder / f'{name}.dat'} and {folder / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes dff.dat and run.log beside this file from synthetic piecewise-linear waveforms on the
timing of benches/dff.sp at 1.2 V, so that every figure the post script prints can be worked out by
hand. Run from the project's root."""

import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/dff")
DECK = Path("benches/dff.sp")
VDD = 1.2
PS = 1e-12
BEGIN, EDGE, FALL, STOP = 850.0, 1300.0, 1900.0, 2300.0
TR = 20.0
EARLY = 400.0
COLUMNS = ("time", "v(clk)", "v(drise)", "v(qrise)", "v(dfall)", "v(qfall)", "kind", "offset")

SETUPS = tuple(range(0, 305, 5))
HOLDS = tuple(range(-100, 105, 5))

# clock-to-output (ps) of the reference run
REFERENCE = {"rise": 150.0, "fall": 170.0}
# clock-to-output by setup offset: listed offsets as given, larger ones the reference's, smaller
# ones no capture. 164 is 1.093 times 150 and passes, 166 is 1.107 times and fails.
SETUP = {"rise": {40: 164.0, 35: 166.0}, "fall": {55: 186.0, 50: 188.0}}
# least hold offset at which Q keeps the new value; one offset below it Q glitches to the new value
# and falls back, further below Q never moves
HOLD = {"rise": 10, "fall": -5}
# the hand figures
FIGURES = {"clk_to_q_rise": 150.0, "clk_to_q_fall": 170.0, "clk_to_q": 170.0, "setup_rise": 40.0,
           "setup_fall": 55.0, "setup": 55.0, "hold_rise": 10.0, "hold_fall": -5.0, "hold": 10.0}


def edge(at: float, low: float, high: float) -> list:
    return [(at - TR / 2, low), (at + TR / 2, high)]


def clock() -> list:
    return [(BEGIN, 0.0)] + edge(EDGE, 0.0, VDD) + edge(FALL, VDD, 0.0) + [(STOP, 0.0)]


def data(side: str, changes: float, returns: float | None) -> list:
    old, new = (0.0, VDD) if side == "rise" else (VDD, 0.0)
    points = [(BEGIN, old)] + edge(changes, old, new)
    if returns is not None:
        points += edge(returns, new, old)
    return points + [(STOP, points[-1][1])]


def output(side: str, delay: float | None, back: float | None = None) -> list:
    """Q through vdd/2 delay after the edge, and back again at back (ps) when given."""
    old, new = (0.0, VDD) if side == "rise" else (VDD, 0.0)
    if delay is None:
        return [(BEGIN, old), (STOP, old)]
    points = [(BEGIN, old)] + edge(EDGE + delay, old, new)
    if back is not None:
        points += edge(back, new, old)
    return points + [(STOP, points[-1][1])]


def setup_delay(side: str, offset: int, table=SETUP, reference=REFERENCE) -> float | None:
    if offset in table[side]:
        return table[side][offset]
    return reference[side] if offset > max(table[side]) else None


def run(kind: int, offset: int, reference=REFERENCE, setup=SETUP, hold=HOLD) -> dict[str, list]:
    waves = {"v(clk)": clock()}
    for side in ("rise", "fall"):
        if kind == 0:
            waves[f"v(d{side})"] = data(side, EDGE - EARLY, None)
            waves[f"v(q{side})"] = output(side, reference[side])
        elif kind == 1:
            waves[f"v(d{side})"] = data(side, EDGE - offset, None)
            waves[f"v(q{side})"] = output(side, setup_delay(side, offset, setup, reference))
        else:
            waves[f"v(d{side})"] = data(side, EDGE - EARLY, EDGE + offset)
            if offset >= hold[side]:
                waves[f"v(q{side})"] = output(side, reference[side])
            elif offset == hold[side] - 5:
                waves[f"v(q{side})"] = output(side, reference[side], EDGE + reference[side] + 60)
            else:
                waves[f"v(q{side})"] = output(side, None)
    return waves


def block(kind: int, offset: int, waves: dict[str, list]) -> list[str]:
    corners = {when for points in waves.values() for when, _ in points}
    time = np.array(sorted({BEGIN, STOP} | {when for when in corners if BEGIN <= when <= STOP}))
    columns = [time * PS]
    for name in COLUMNS[1:6]:
        points = waves[name]
        columns.append(np.interp(time, [when for when, _ in points], [value for _, value in points]))
    columns += [np.full_like(time, kind), np.full_like(time, offset * PS)]
    rows = np.column_stack(columns)
    return [" " + " ".join(f"{name:<16}" for name in COLUMNS)] + [" ".join(f"{value:.6g}" for value in row)
                                                                   for row in rows]


def plan(**tables) -> list[str]:
    lines = block(0, 0, run(0, 0, **tables))
    for kind, offsets in ((1, SETUPS), (2, HOLDS)):
        for offset in offsets:
            lines += block(kind, offset, run(kind, offset, **tables))
    return lines


def log(reference=REFERENCE) -> str:
    lines = [f"# synthetic log, written by {HERE / 'make_fixture.py'}", ""]
    for side, delay in reference.items():
        lines.append(f"meas_clk_to_q_{side}  =  {delay * PS:.6e} targ=  {(EDGE + delay) * PS:.6e} "
                     f"trig=  {EDGE * PS:.6e}")
    return "\n".join(lines + ["Note: Simulation executed from .control section ", ""])


def write(folder: Path, **tables) -> None:
    title = f"# synthetic runs on the timing of {DECK}, written by {HERE / 'make_fixture.py'}"
    (folder / "dff.dat").write_text("\n".join([title] + plan(**tables)) + "\n")
    (folder / "run.log").write_text(log(tables.get("reference", REFERENCE)))


def main() -> int:
    write(HERE)
    print(f"wrote {HERE / 'dff.dat'} and {HERE / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Writes wenergy.dat and run.log beside this file from synthetic piecewise-linear waveforms on the
timing of benches/wenergy.sp at 1.2 V with held=0, so that every figure the post script prints can
be worked out by hand. Run from the project's root."""

import re
import sys
from pathlib import Path

import numpy as np

HERE = Path("tests/cases/wenergy")
DECK = Path("benches/wenergy.sp")
VDD = 1.2
PS = 1e-12
FC = 1e-15
STOP = 5300.0

# bitline capacitance in fF, drained by the sink from 4400 ps
SINK = 25e-6
CAPACITANCE = {"bl8": 8.0, "blb8": 7.0, "bl6": 7.5, "blb6": 6.5}

# each write's lines: driven line back at vdd (ps), undriven line's dip (share of vdd) and its return (ps)
RESTORE = {
    ("8", 0): {"driven": ("bl8", 1010.0), "undriven": ("blb8", 0.9, 850.0)},
    ("8", 1): {"driven": ("blb8", 3020.0), "undriven": ("bl8", 0.7, 2900.0)},
    ("6", 0): {"driven": ("bl6", 980.0), "undriven": ("blb6", 0.8, 1000.0)},
    ("6", 1): {"driven": ("blb6", 2990.0), "undriven": ("bl6", 0.995, 2850.0)},
}

# charge in fC that each source delivers in write 0 and write 1; pre8 and pre6 follow from ERRORS
CHARGES = {
    "cell8": (0.8, 2.4), "hold8": (0.3, 0.35), "gates8": (3.1, 3.3), "drv8": (2.0, 2.2), "pc8bl": (0.05, 0.06),
    "pc8blb": (0.04, 0.05), "d08in": (0.5, 0.02), "d18in": (0.03, 0.45),
    "roww8": (30.0, 31.0), "rowwb8": (15.0, 14.0), "rowwl8": (24.0, 22.0), "rowr8": (23.0, 27.0),
    "w8in": (0.6, 0.7), "wb8in": (0.4, 0.3), "wl8in": (0.5, 0.5), "r8in": (0.45, 0.55),
    "cell6": (1.1, 1.2), "hold6": (0.25, 0.3), "gates6": (3.0, 3.05), "drv6": (1.9, 2.1), "pc6bl": (0.05, 0.05),
    "pc6blb": (0.04, 0.06), "d06in": (0.5, 0.01), "d16in": (0.02, 0.5),
    "row6": (32.0, 31.5), "wl6in": (0.8, 0.75),
}
# the bitline check's error in percent, set through pre8 and pre6
ERRORS = {("8", 0): 4.0, ("8", 1): 2.5, ("6", 0): 9.5, ("6", 1): 6.0}
# charge outside every window, which must not count
DECOY = 50.0
# the capacitor case
CAPACITOR = 200e-15
CV_RISE = 0.6
CV_ERROR = 0.4

PULSES = ((820.0, 900.0), (2820.0, 2900.0))
DECOYS = ((100.0, 170.0), (1500.0, 1600.0), (3500.0, 3600.0))


def precharge() -> list:
    points = [(0.0, VDD)]
    for falls, rises in ((280.0, 790.0), (2280.0, 2790.0)):
        points += [(falls - 10, VDD), (falls + 10, 0.0), (rises - 10, 0.0), (rises + 10, VDD)]
    return points + [(4290.0, VDD), (4310.0, 0.0)]


def hand_bitline(cell: str, write: int) -> float:
    """C x vdd x dV of both lines in fC x V."""
    driven, _ = RESTORE[(cell, write)]["driven"]
    undriven, dip, _ = RESTORE[(cell, write)]["undriven"]
    return VDD * (CAPACITANCE[driven] * VDD + CAPACITANCE[undriven] * (1 - dip) * VDD)


def charges() -> dict[str, tuple[float, float]]:
    found = dict(CHARGES)
    for cell in ("8", "6"):
        found[f"pre{cell}"] = tuple(hand_bitline(cell, write) / VDD * (1 + ERRORS[(cell, write)] / 100)
                                    for write in (0, 1))
    return found


def bitline(line: str) -> list:
    points = [(0.0, VDD)]
    for write in (0, 1):
        shift = 2000.0 * write
        for cell in ("8", "6"):
            restore = RESTORE[(cell, write)]
            if restore["driven"][0] == line:
                points += [(300 + shift, VDD), (400 + shift, 0.0), (790 + shift, 0.0), (restore["driven"][1], VDD)]
            elif restore["undriven"][0] == line:
                _, dip, back = restore["undriven"]
                points += [(450 + shift, VDD), (500 + shift, dip * VDD), (790 + shift, dip * VDD), (back, VDD)]
    fall = VDD * CAPACITANCE[line] * FC / SINK / PS
    return points + [(4400.0, VDD), (4400.0 + fall, 0.0)]


def triangle(spans, charge_fc) -> list:
    points = [(0.0, 0.0)]
    for (start, stop), charge in zip(spans, charge_fc):
        peak = -2 * charge * FC / ((stop - start) * PS)
        points += [(start, 0.0), ((start + stop) / 2, peak), (stop, 0.0)]
    return points


def waves() -> dict[str, list]:
    found = {
        "v(pc8bl)": precharge(), "v(pc8blb)": precharge(), "v(pc6bl)": precharge(), "v(pc6blb)": precharge(),
        "v(x8.q)": [(0.0, VDD), (440.0, VDD), (460.0, 0.0), (2740.0, 0.0), (2760.0, VDD)],
        "v(x8.qb)": [(0.0, 0.0), (490.0, 0.0), (510.0, VDD), (2520.0, VDD), (2540.0, 0.0)],
        "v(x6.q)": [(0.0, VDD), (460.0, VDD), (480.0, 0.0), (2500.0, 0.0), (2520.0, VDD)],
        "v(x6.qb)": [(0.0, 0.0), (500.0, 0.0), (520.0, VDD), (2480.0, VDD), (2500.0, 0.0)],
        "v(cvin)": [(0.0, 0.0), (4290.0, 0.0), (4310.0, VDD), (5010.0, VDD), (5030.0, 0.0)],
        "v(cv)": [(0.0, 0.0), (4300.0, 0.0), (5000.0, CV_RISE)],
        "v(cvpre)": [(0.0, VDD)],
        "i(vcvpre)": triangle([(4350.0, 4950.0)], [CAPACITOR / FC * CV_RISE * (1 + CV_ERROR / 100)]),
    }
    for line in CAPACITANCE:
        found[f"v({line})"] = bitline(line)
    for source, charge in charges().items():
        found.setdefault(f"v({source})", [(0.0, VDD)])
        found[f"i(v{source})"] = triangle(PULSES + DECOYS, charge + (DECOY,) * len(DECOYS))
    return found


def deck_names() -> list[str]:
    block = re.search(r"wrdata wenergy\.dat(.*?)\n(?!\+)", DECK.read_text(), re.S)[1]
    return block.replace("+", " ").split()


def main() -> int:
    shapes = {name.lower(): points for name, points in waves().items()}
    names = deck_names()
    for name in names:
        if name.lower() not in shapes and not name.lower().startswith("v("):
            print(f"make_fixture: no wave for {name}", file=sys.stderr)
            return 1
    grid = sorted({0.0, STOP} | {when for points in shapes.values() for when, _ in points if 0 <= when <= STOP})
    time = np.array(grid)
    columns = [time * PS]
    for name in names:
        points = shapes.get(name.lower(), [(0.0, 0.0)])
        columns.append(np.interp(time, [when for when, _ in points], [value for _, value in points]))
    table = np.column_stack(columns)

    title = f"# synthetic waveforms on the timing of {DECK}, written by {HERE / 'make_fixture.py'}"
    rows = "\n".join(" ".join(f"{value:.12g}" for value in row) for row in table)
    (HERE / "wenergy.dat").write_text(" ".join(["time"] + names) + "\n" + title + "\n" + rows + "\n")
    (HERE / "run.log").write_text(f"{title}\n\nsinkcurrent = {SINK:.6e}\nsinkwindow = 7.000000e-10\n"
                                  f"capacitor = {CAPACITOR:.6e}\nNote: Simulation executed from .control section \n")
    print(f"wrote {HERE / 'wenergy.dat'}: {len(time)} rows of {len(names) + 1} columns, and {HERE / 'run.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Sizing sweep of sram8t and sram6t over their ratios at the seven corners of the limits; prints
the table of worst-corner figures and writes it to studies/sizing/results.md.

Run from the project's root: PYTHONPATH=src .venv/bin/python studies/sizing/sweep.py
"""

from __future__ import annotations

import functools
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import bench
from wolcellkit import devices
from wolcellkit.provenance import stamp
from wolcellkit.layout.cells import sram6t as layout6t, sram8t as layout8t
from wolcellkit.sizing import SRAM6T, SRAM8T, Sram6tSizing, Sram8tSizing

OUT = Path(__file__).resolve().parent / "results.md"
FOLDER = bench.RUNS / "sweep"
MARGIN = 0.20
L = SRAM8T.l


def grid_8t() -> list[Sram8tSizing]:
    found = []
    for cell in (1.0, 4 / 3, 5 / 3, 2.0):
        for q_trip in (0.2, 0.3, 0.45):
            for pullup in (0.5, 0.75):
                found.append(Sram8tSizing(cell_ratio=cell, q_trip=q_trip, pullup_ratio=pullup))
    for n5 in (0.6, 1.0, 1.2):
        found.append(Sram8tSizing(n5_wl=n5 / L))

    # a wider P3 needs a higher q_trip, so that P2 stays at or above the minimum width
    for p3, q_trip in ((0.15, 0.2), (0.45, 0.3), (0.6, 0.3), (0.45, 0.45), (0.6, 0.45)):
        found.append(Sram8tSizing(p3_wl=p3 / L, q_trip=q_trip))
    return found


def grid_6t() -> list[Sram6tSizing]:
    return [Sram6tSizing(cell_ratio=cell, pullup_ratio=pullup)
            for cell in (4 / 3, 5 / 3, 2.0, 7 / 3) for pullup in (0.5, 0.75)]


def cells(sram8t: Sram8tSizing, sram6t: Sram6tSizing) -> str:
    return (bench.subcircuit("sram8t", devices.SRAM8T_PORTS, devices.SRAM8T_DEVICES, sram8t.widths(), sram8t.l)
            + bench.subcircuit("sram6t", devices.SRAM6T_PORTS, devices.SRAM6T_DEVICES, sram6t.widths(), sram6t.l))


@functools.lru_cache(maxsize=None)
def area(sizing: Sram8tSizing | Sram6tSizing) -> float | None:
    """Bounding box of the lone cell with its ties, in um2; None when the generator refuses the sizes."""
    try:
        canvas = (layout8t if isinstance(sizing, Sram8tSizing) else layout6t).draw(sizing)
    except ValueError:
        return None
    x0, y0, x1, y1 = canvas.bbox_um()
    return (x1 - x0) * (y1 - y0)


@dataclass
class Candidate:
    key: str
    sizing: Sram8tSizing | Sram6tSizing
    figures: dict[str, dict[str, float]] = field(default_factory=dict)  # corner: figure: value

    @property
    def suffix(self) -> str:
        return "8t" if isinstance(self.sizing, Sram8tSizing) else "6t"

    def worst(self, figure: str) -> tuple[float, str]:
        corner = min(self.figures, key=lambda name: self.figures[name][f"{figure}{self.suffix}"])
        return self.figures[corner][f"{figure}{self.suffix}"], corner

    def margin(self, limits: dict[str, float]) -> float:
        """The smaller of the hold and read SNM margins at their worst corners, as a fraction."""
        return min(self.worst(figure)[0] / limits[figure] - 1.0 for figure in ("hold", "read"))


def limits() -> dict[str, float]:
    with open(bench.LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return {"hold": rows["hold_snm"]["min"], "read": rows["read_snm"]["min"], "icell": rows["read_current"]["min"]}


def simulate(candidates: list[Candidate]) -> None:
    jobs, owners = [], []
    for candidate in candidates:
        pair = (candidate.sizing, SRAM6T) if candidate.suffix == "8t" else (SRAM8T, candidate.sizing)
        netlist = cells(*pair)
        for corner in bench.corners():
            title = f"sizing sweep {candidate.key} at {corner.name}"
            jobs.append(bench.Job(FOLDER / f"{candidate.key}_{corner.name}_snm",
                                  bench.header(corner, title) + bench.snm_body(), netlist))
            jobs.append(bench.Job(FOLDER / f"{candidate.key}_{corner.name}_read",
                                  bench.header(corner, title) + bench.read_current_body(corner), netlist))
            owners += [(candidate, corner)] * 2
    for (candidate, corner), folder in zip(owners, bench.run_all(jobs)):
        found = bench.snm(folder, corner.vdd) if folder.name.endswith("_snm") else bench.read_current(folder)
        candidate.figures.setdefault(corner.name, {}).update(found)


def fmt(value: float | None, digits: int = 2) -> str:
    return "-" if value is None else f"{value:.{digits}f}"


def worst_cells(candidate: Candidate) -> list[str]:
    found = []
    for figure, digits in (("hold", 0), ("read", 0), ("icell", 1)):
        value, corner = candidate.worst(figure)
        found.append(f"{value:.{digits}f} ({corner})")
    return found


def table_8t(candidates: list[Candidate], bounds: dict[str, float], chosen: Candidate) -> list[str]:
    lines = ["| key | cell | pull-up | q_trip | N5 W/L | P3 W/L | P1 | P2 | P3 | N1 | N5 | area (um2) "
             "| hold SNM (mV) | read SNM (mV) | read current (uA) | margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for candidate in candidates:
        s, ratios, widths = candidate.sizing, candidate.sizing.ratios(), candidate.sizing.widths()
        key = f"**{candidate.key}**" if candidate is chosen else candidate.key
        lines.append("| " + " | ".join(
            [key, fmt(ratios["cell"]), fmt(ratios["pullup"]), fmt(ratios["q_trip"]), f"{s.n5 / s.l:.2f}",
             f"{s.p3 / s.l:.2f}"] + [fmt(widths[name], 3) for name in ("P1", "P2", "P3", "N1", "N5")]
            + [fmt(area(s))] + worst_cells(candidate) + [f"{100 * candidate.margin(bounds):+.0f} %"]) + " |")
    return lines


def table_6t(candidates: list[Candidate], bounds: dict[str, float], chosen: Candidate) -> list[str]:
    lines = ["| key | cell | pull-up | PU | PD | AX | area (um2) | hold SNM (mV) | read SNM (mV) "
             "| read current (uA) | margin |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for candidate in candidates:
        s, ratios = candidate.sizing, candidate.sizing.ratios()
        key = f"**{candidate.key}**" if candidate is chosen else candidate.key
        lines.append("| " + " | ".join(
            [key, fmt(ratios["cell"]), fmt(ratios["pullup"]), fmt(s.pu, 3), fmt(s.pd, 3), fmt(s.ax, 3),
             fmt(area(s))] + worst_cells(candidate) + [f"{100 * candidate.margin(bounds):+.0f} %"]) + " |")
    return lines


def choose(candidates: list[Candidate], start: Sram8tSizing | Sram6tSizing, bounds: dict[str, float]) -> Candidate:
    """The starting sizes when they hold the margin, else the smallest passing cell, else the best margin."""
    passing = [c for c in candidates if c.margin(bounds) >= MARGIN and c.worst("icell")[0] >= bounds["icell"]]
    for candidate in passing:
        if candidate.sizing == start:
            return candidate
    if passing:
        return min(passing, key=lambda c: area(c.sizing) or float("inf"))
    return max(candidates, key=lambda c: c.margin(bounds))


def main() -> int:
    started = time.monotonic()
    eights = [Candidate(f"8t_{k:02d}", s) for k, s in enumerate(grid_8t())]
    sixes = [Candidate(f"6t_{k:02d}", s) for k, s in enumerate(grid_6t())]
    simulate(eights + sixes)
    bounds = limits()
    chosen8, chosen6 = choose(eights, SRAM8T, bounds), choose(sixes, SRAM6T, bounds)
    corners = ", ".join(f"{c.name} ({c.process}, {c.temp:g} C)" for c in bench.corners())

    lines = ["# Sizing sweep: results", "",
             f"Written by studies/sizing/sweep.py, {stamp('studies/sizing', bench.GENERATED)}, {bench.workers()} workers, "
             f"{time.monotonic() - started:.0f} s. Do not edit.", "",
             f"Schematic netlists at 1.2 V over the corners {corners}. Each figure is the worst of the "
             "corners, with that corner in brackets. Margin is the smaller of hold SNM against "
             f"{bounds['hold']:g} mV and read SNM against {bounds['read']:g} mV, at the worst corner of each. "
             "Area is the bounding box of the lone cell with its ties. Widths are in um and all lengths "
             f"are {L:g} um. The chosen row is in bold.", "",
             f"## sram8t (N2 {SRAM8T.n2:.3f}, N3 {SRAM8T.n3:.3f}, N4 {SRAM8T.n4:.3f} um in every row)", ""]
    lines += table_8t(eights, bounds, chosen8)
    lines += ["", "## sram6t (the 8T at its starting sizes in the same decks)", ""]
    lines += table_6t(sixes, bounds, chosen6)
    lines += ["", "## Choice", ""]
    for candidate in (chosen8, chosen6):
        status = "the starting sizes" if candidate.sizing in (SRAM8T, SRAM6T) else "not the starting sizes"
        lines.append(f"- {candidate.key}, {status}: margin {100 * candidate.margin(bounds):+.0f} % "
                     f"(required {100 * MARGIN:+.0f} %).")
    lines += ["", "## Chosen sizes at every corner", "",
              f"| corner | {chosen8.key} hold (mV) | read (mV) | read current (uA) "
              f"| {chosen6.key} hold (mV) | read (mV) | read current (uA) |",
              "|---|---|---|---|---|---|---|"]
    for corner in bench.corners():
        row = [f"{candidate.figures[corner.name][f'{figure}{candidate.suffix}']:.{digits}f}"
               for candidate in (chosen8, chosen6) for figure, digits in (("hold", 0), ("read", 0), ("icell", 1))]
        lines.append(f"| {corner.name} | " + " | ".join(row) + " |")
    text = "\n".join(lines) + "\n"
    OUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

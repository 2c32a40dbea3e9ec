"""Margins of a layout against two of the kit's rules, measured by the project itself: LU.b (the
farthest N+ active outside an n-well from a substrate tie) and the wide-line spacing of each metal.
The array's tie-strap pitch is planned from them. A violation prints as a negative margin and
fails nothing; a missing or unreadable GDS, or one with no top cell, is an error.

Run from the project root: PYTHONPATH=src .venv/bin/python -m wolcellkit.layout.margins [GDS ...]
(default: every build/gds/*.gds). Distances print rounded up and margins rounded down, so a margin
printed 0.000 or above is never a violation.
"""

from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np

from wolcellkit import kit
from wolcellkit.layout.inspect import LayoutError, read

TOL_UM = 1e-4  # the most that farthest() may lie above the true distance
ROUNDS = 400  # cuts of the branch and bound before it gives up (a crash, not a figure)
CHUNK = 1 << 21  # distances computed at once

# wide-line classes of the statement of work: the metals, then the kit's rule names of the space,
# the width and the run (values read from the kit)
WIDE = (
    (("Metal1",), "M1_e", "M1_e_w", "M1_e_cr"),
    (("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_e", "Mn_e_w", "Mn_e_cr"),
    (("Metal2", "Metal3", "Metal4", "Metal5"), "Mn_f", "Mn_f_w", "Mn_f_cr"),
    (("TopMetal2",), "TM2_bR", "TM2_bR_w", "TM2_bR_cr"),
)
METALS = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal2": "TM2"}
LAYOUTS = Path("build/gds")


@dataclass(frozen=True)
class Wide:
    space: float  # um
    width: float
    run: float
    rule: str


def wide_classes() -> dict[str, list[Wide]]:
    """The wide-line classes of each metal, with the kit's values."""
    found: dict[str, list[Wide]] = {metal: [] for metal in METALS}
    for metals, space, width, run in WIDE:
        for metal in metals:
            found[metal].append(Wide(kit.rule(space), kit.rule(width), kit.rule(run), space))
    return found


# lu.b


def segments(region: db.Region) -> np.ndarray:
    """The merged outline of region as an (n, 4) array x1 y1 x2 y2, in database units."""
    return np.array([(e.x1, e.y1, e.x2, e.y2) for e in region.edges()], dtype=float).reshape(-1, 4)


def distances(points: np.ndarray, segs: np.ndarray) -> np.ndarray:
    """(n, m): the distance of each of n points (n, 2) to each of m segments (m, 4)."""
    a, b = segs[:, :2], segs[:, 2:]
    ab = b - a
    length2 = (ab * ab).sum(axis=1)
    ap = points[:, None, :] - a[None, :, :]
    t = np.clip((ap * ab[None]).sum(axis=2) / length2[None], 0.0, 1.0)
    gap = ap - t[..., None] * ab[None]
    return np.sqrt((gap * gap).sum(axis=2))


def corners(pieces: np.ndarray) -> np.ndarray:
    """(n, 4, 2) corners of trapezoids (n, 6): y0 y1 xl0 xr0 xl1 xr1."""
    y0, y1, xl0, xr0, xl1, xr1 = pieces.T
    return np.stack([np.stack([xl0, y0], 1), np.stack([xr0, y0], 1),
                     np.stack([xl1, y1], 1), np.stack([xr1, y1], 1)], axis=1)


def bound(pieces: np.ndarray, segs: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """For each trapezoid: an upper bound of the distance to the segments over it, and the best
    distance found at one of its corners."""
    upper, lower = np.empty(len(pieces)), np.empty(len(pieces))
    step = max(1, CHUNK // (4 * len(segs)))
    for start in range(0, len(pieces), step):
        part = corners(pieces[start:start + step])
        d = distances(part.reshape(-1, 2), segs).reshape(len(part), 4, len(segs))
        upper[start:start + step] = d.max(axis=1).min(axis=1)
        lower[start:start + step] = d.min(axis=2).max(axis=1)
    return upper, lower


def cut_across(pieces: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Each trapezoid cut at half its height."""
    y0, y1, xl0, xr0, xl1, xr1 = pieces.T
    ym, xlm, xrm = (y0 + y1) / 2, (xl0 + xl1) / 2, (xr0 + xr1) / 2
    return (np.stack([y0, ym, xl0, xr0, xlm, xrm], 1), np.stack([ym, y1, xlm, xrm, xl1, xr1], 1))


def cut_along(pieces: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Each trapezoid cut through the middles of its bottom and top."""
    y0, y1, xl0, xr0, xl1, xr1 = pieces.T
    xm0, xm1 = (xl0 + xr0) / 2, (xl1 + xr1) / 2
    return (np.stack([y0, y1, xl0, xm0, xl1, xm1], 1), np.stack([y0, y1, xm0, xr0, xm1, xr1], 1))


def trapezoids(region: db.Region) -> tuple[np.ndarray, bool]:
    """region as horizontal trapezoids (n, 6), and whether any edge of it is slanted."""
    slanted = any(not polygon.is_rectilinear() for polygon in region.each())
    rows = []
    for polygon in region.decompose_trapezoids_to_region().each():
        points = [(p.x, p.y) for p in polygon.each_point_hull()]
        ys = [y for _, y in points]
        y0, y1 = min(ys), max(ys)
        low = [x for x, y in points if y == y0]
        high = [x for x, y in points if y == y1]
        rows.append((y0, y1, min(low), max(low), min(high), max(high)))
    return np.array(rows, dtype=float).reshape(-1, 6), slanted


def farthest(nplus: db.Region, ties: db.Region, tol: float = TOL_UM, dbu: float = kit.DBU_UM) -> float | None:
    """The greatest distance in um from any point of nplus to ties (regions in database units of
    dbu um); None when nplus is empty, inf when ties is. Never below the true distance, and at
    most tol above it (half a database unit more where nplus has a slanted edge).

    N+ and ties never overlap, so the distance of a point to the ties is the least distance to
    their edges, a minimum of convex functions. The N+ is cut into horizontal trapezoids. Over a
    convex piece the maximum of a convex function lies at a corner, so the least over edges of the
    greatest corner distance bounds a piece from above, and any corner's distance bounds the answer
    from below. Pieces whose bound passes the best corner by more than tol are cut in two until
    none is left, and the largest bound of any piece dropped is the figure. N+ that touches a tie
    is at distance 0 only where it touches.
    """
    pieces, slanted = trapezoids(nplus.merged())
    if not len(pieces):
        return None
    segs = segments(ties.merged())
    if not len(segs):
        return math.inf
    tol_db = tol / dbu
    upper, lower = bound(pieces, segs)
    best, dropped = lower.max(), -math.inf
    for _ in range(ROUNDS):
        keep = upper > best + tol_db
        if (~keep).any():
            dropped = max(dropped, upper[~keep].max())
        pieces, upper = pieces[keep], upper[keep]
        if not len(pieces):
            figure = max(dropped, best) + (0.5 if slanted else 0.0)
            return figure * dbu
        # each piece is cut the way that lowers its bound most
        halves = cut_across(pieces) + cut_along(pieces)
        bounds = [bound(half, segs) for half in halves]
        best = max(best, *(low.max() for _, low in bounds))
        across = np.maximum(bounds[0][0], bounds[1][0])
        along = np.maximum(bounds[2][0], bounds[3][0])
        height = pieces[:, 1] - pieces[:, 0]
        width = np.maximum(pieces[:, 3] - pieces[:, 2], pieces[:, 5] - pieces[:, 4])
        pick = (across < along) | ((across == along) & (height >= width))
        pieces = np.concatenate([np.where(pick[:, None], halves[0], halves[2]),
                                 np.where(pick[:, None], halves[1], halves[3])])
        upper = np.concatenate([np.where(pick, bounds[0][0], bounds[2][0]),
                                np.where(pick, bounds[1][0], bounds[3][0])])
    raise RuntimeError(f"margins: the LU.b search did not settle in {ROUNDS} cuts")


def lu_b_regions(region) -> tuple[db.Region, db.Region]:
    """N+ active outside an n-well, and the substrate ties, from a function of a layer name."""
    activ, psd, well, cont = (region(name) for name in ("Activ", "pSD", "NWell", "Cont"))
    nplus = (activ - psd - well).merged()
    ties = ((activ & psd) - well).merged().overlapping(cont)
    return nplus, ties


# wide-line spacing


def segment_gaps(first: np.ndarray, second: np.ndarray) -> float:
    """The least distance between two sets of segments that do not cross (n, 4) and (m, 4)."""
    if not len(first) or not len(second):
        return math.inf
    least = math.inf
    for ends, segs in ((first[:, :2], second), (first[:, 2:], second),
                       (second[:, :2], first), (second[:, 2:], first)):
        step = max(1, CHUNK // len(segs))
        for start in range(0, len(ends), step):
            least = min(least, float(distances(ends[start:start + step], segs).min()))
    return least


def edge_rows(edges) -> np.ndarray:
    return np.array([(e.x1, e.y1, e.x2, e.y2) for e in edges], dtype=float).reshape(-1, 4)


def wide_parts(metal: db.Region, width: int, run: int) -> list[db.Polygon]:
    """The parts of a merged metal wider than width over a run above run (database units): its
    opening by the width, kept where the longer side of a part's box passes the run. That side is
    the part's own run, not the length that faces a neighbour, so this is stricter than a
    parallel-run rule."""
    if width % 2:
        raise ValueError(f"margins: a width of {width} database units has no half on the grid")
    opened = metal.sized(-width // 2).sized(width // 2)
    return [part for part in opened.each() if max(part.bbox().width(), part.bbox().height()) > run]


def part_space(metal: db.Region, part: db.Polygon) -> float:
    """The least space in database units from a wide part to metal not connected to it or across a
    notch of its own shape; inf when there is none.

    The notch is KLayout's notch check on the part's own merged shape (Euclidean, edges meeting at
    90 degrees or more not checked), kept to edge pairs with one edge on the part's outline. A shape
    that touches only a corner of the part merges with it and leaves a notch of no width, a space
    of 0.
    """
    alone = db.Region(part)
    own = metal.interacting(alone)
    others = metal.not_interacting(alone)
    outline = edge_rows(part.each_edge())
    # the other shapes near the part first; all of them when none lies that near
    reach = max(1, part.bbox().width(), part.bbox().height())
    near = others.interacting(alone.sized(reach))
    space = segment_gaps(outline, segments(near))
    if space > reach:
        space = segment_gaps(outline, segments(others))
    size = own.bbox()
    limit = min(space, math.hypot(size.width(), size.height()))
    on_part = alone.edges()
    for pair in own.notch_check(int(math.floor(limit)) + 1, False, db.Region.Euclidian).each():
        for mine, theirs in ((pair.first, pair.second), (pair.second, pair.first)):
            facing = edge_rows(db.Edges([mine]) & on_part)
            if len(facing):
                space = min(space, segment_gaps(facing, edge_rows([theirs])))
    return space


def wide_margin(metal: db.Region, classes: list[Wide], dbu: float = kit.DBU_UM) -> float | None:
    """The worst margin in um (space less the class's space) of the wide parts of a metal over its
    classes; None when it has no wide part."""
    merged = metal.merged()
    worst = None
    for wide in classes:
        for part in wide_parts(merged, round(wide.width / dbu), round(wide.run / dbu)):
            margin = part_space(merged, part) * dbu - wide.space
            worst = margin if worst is None else min(worst, margin)
    return worst


# one row a layout


@dataclass
class Row:
    cell: str
    lu_b: float | None  # um, None without N+ outside a well
    lu_b_margin: float | None
    metals: dict[str, float | None] = field(default_factory=dict)  # worst wide-line margin, um

    @property
    def worst(self) -> float | None:
        found = [m for m in [self.lu_b_margin, *self.metals.values()] if m is not None]
        return min(found) if found else None


def measure(path: str | Path) -> Row:
    """The margins of the top cell of a GDS; LayoutError when it cannot be read."""
    layout, top = read(path)

    def region(name: str) -> db.Region:
        index = layout.find_layer(*kit.layer(f"{name}.drawing"))
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    nplus, ties = lu_b_regions(region)
    distance = farthest(nplus, ties, dbu=layout.dbu)
    margin = None if distance is None else kit.rule("LU_b") - distance
    classes = wide_classes()
    metals = {METALS[name]: wide_margin(region(name), classes[name], layout.dbu) for name in METALS}
    return Row(top.name, distance, margin, metals)


def figure(value: float | None, up: bool = False) -> str:
    """um with three decimals, rounded up (distances) or down (margins); none, inf or -inf."""
    if value is None:
        return "none"
    if math.isinf(value):
        return "inf" if value > 0 else "-inf"
    # float noise below a thousandth of a nm is dropped before rounding to the nm
    units = round(value * 1000, 3)
    units = math.ceil(units) if up else math.floor(units)
    return f"{units / 1000:.3f}"


def table(rows: list[Row]) -> list[str]:
    head = ["cell", "LU.b_um", "LU.b_margin", *METALS.values(), "worst"]
    body = [[row.cell, figure(row.lu_b, up=True), figure(row.lu_b_margin),
             *(figure(row.metals[m]) for m in METALS.values()), figure(row.worst)] for row in rows]
    widths = [max(len(line[k]) for line in [head, *body]) for k in range(len(head))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [head, *body]]
    marked = [row for row in rows if row.worst is not None]
    if marked:
        worst = min(marked, key=lambda row: row.worst)
        lines.append(f"worst of {len(rows)} layouts: {figure(worst.worst)} um in {worst.cell}")
    else:
        lines.append(f"worst of {len(rows)} layouts: none")
    return lines


def main(argv: list[str]) -> int:
    paths = [Path(arg) for arg in argv] or sorted(LAYOUTS.glob("*.gds"))
    if not paths:
        print(f"margins: no layout in {LAYOUTS}; run make layouts first", file=sys.stderr)
        return 1
    rows, failed = [], False
    for path in paths:
        try:
            rows.append(measure(path))
        except (LayoutError, kit.KitError) as error:
            print(f"margins: {error}", file=sys.stderr)
            failed = True
    if rows:
        print("\n".join(table(rows)))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

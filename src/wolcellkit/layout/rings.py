from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wolcellkit import kit
from wolcellkit.layout.draw import Canvas, even, r, snap
from wolcellkit.layout.inspect import read
from wolcellkit.primitives import on_grid


@dataclass
class TapShape:
    metal: tuple[float, float, float, float]  # Metal1, also the tie's diffusion
    bbox: tuple[float, float, float, float]  # with its implant or well


def well_tap(cv: Canvas, kind: str, contacts: int = 1, x: float = 0.0, y: float = 0.0,
             upright: bool = False) -> TapShape:
    """A row of contacts on one diffusion from (x, y): 'ptap' is p+ on the substrate, 'ntap' n+ in its
    own patch of n-well. An upright one-contact tie keeps its width and grows in height to the
    least diffusion area, for a narrow slot."""
    from wolcellkit.primitives import Tap

    Tap(kind, contacts)
    cnt, space, enclosure = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    width = snap(contacts * cnt + (contacts - 1) * space + 2 * enclosure)
    height = snap(cnt + 2 * enclosure)
    # the one-contact tie is squared up to the kit's least diffusion area
    least = snap(r("Act_d") ** 0.5)
    if width * height < r("Act_d"):
        if upright:
            height = snap(r("Act_d") / width)
        else:
            width = height = max(width, least)

    grow = r("pSD_c1") if kind == "ptap" else r("NW_e")
    outer_w, outer_h = width + 2 * grow, height + 2 * grow
    if kind == "ptap" and outer_w * outer_h < r("pSD_k"):
        side = even(r("pSD_k") ** 0.5)
        outer_w, outer_h = max(outer_w, side), max(outer_h, side)
    bbox = (x, y, snap(x + outer_w), snap(y + outer_h))
    x0, y0 = snap(x + (outer_w - width) / 2), snap(y + (outer_h - height) / 2)
    x1, y1 = snap(x0 + width), snap(y0 + height)
    cv.box("Activ.drawing", x0, y0, x1, y1)
    cv.box("Metal1.drawing", x0, y0, x1, y1)
    start = x0 + width / 2 - (contacts - 1) * (cnt + space) / 2
    for k in range(contacts):
        cv.cut("Cont", snap(start + k * (cnt + space)), snap(y0 + height / 2))
    cv.box("pSD.drawing" if kind == "ptap" else "NWell.drawing", *bbox)
    return TapShape((x0, y0, x1, y1), bbox)


KINDS = ("ptap", "ntap")


@dataclass
class RingShape:
    outer: tuple[float, float, float, float]  # Metal1, also the ring's Activ
    inner: tuple[float, float, float, float]
    bbox: tuple[float, float, float, float]  # with its implant or well


def band() -> float:
    """Width of the ring's Activ and Metal1: one contact with its Activ enclosure on both sides."""
    return snap(r("Cnt_a") + 2 * r("Cnt_c"))


def implant_grow() -> float:
    """pSD beyond the p ring's Activ on both edges."""
    return snap(max(r("pSD_c1"), r("Cnt_g2") - r("Cnt_c"), (r("pSD_a") - band()) / 2))


def clearance(kind: str) -> float:
    """Space from the enclosed box to the ring's inner Activ and Metal1 edge."""
    # Cnt.f and Cnt.g1 are kept by the ring's contacts, which stand Cnt.c inside its inner edge
    need = [r("M1_b"), r("M1_e"), r("Act_b"), r("Gat_d"), r("Cnt_f") - r("Cnt_c")]
    if kind == "ptap":
        # the pSD hole keeps pSD.d from N+ Activ and pSD.j from NFET gates, so the Activ stands further in
        need.append(max(r("pSD_d"), r("pSD_j")) + implant_grow())
    else:
        need += [r("pSD_d1"), r("Cnt_g1") - r("Cnt_c")]
    return snap(max(need))


def guard_ring(cv: Canvas, box: tuple[float, float, float, float], kind: str) -> RingShape:
    """A closed tie ring around box (x0, y0, x1, y1, everything it encloses): 'ptap' is p+ on the
    substrate, 'ntap' n+ with one n-well over the ring and all inside it. Contacted on every side."""
    if kind not in KINDS:
        raise ValueError(f"guard_ring: unknown kind {kind!r}; known: {' '.join(KINDS)}")
    if len(box) != 4:
        raise ValueError(f"guard_ring: a box is x0 y0 x1 y1, not {box!r}")
    for name, value in zip(("x0", "y0", "x1", "y1"), box):
        on_grid("guard_ring", name, value)
    x0, y0, x1, y1 = (snap(value) for value in box)
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"guard_ring: the box {x0} {y0} {x1} {y1} is empty")

    space, width = clearance(kind), band()
    inner = (snap(x0 - space), snap(y0 - space), snap(x1 + space), snap(y1 + space))
    outer = (snap(inner[0] - width), snap(inner[1] - width), snap(inner[2] + width), snap(inner[3] + width))
    for layer in ("Activ.drawing", "Metal1.drawing"):
        frame(cv, layer, outer, inner)

    # contacts along the full bottom and top, then up the sides clear of the corner contacts
    enclosure, gap = r("Cnt_c"), r("Cnt_b")
    left, right = snap(outer[0] + width / 2), snap(outer[2] - width / 2)
    bottom, top = snap(outer[1] + width / 2), snap(outer[3] - width / 2)
    for x in cuts(outer[0] + enclosure, outer[2] - enclosure):
        cv.cut("Cont", x, bottom)
        cv.cut("Cont", x, top)
    for y in cuts(inner[1] - enclosure + gap, inner[3] + enclosure - gap):
        cv.cut("Cont", left, y)
        cv.cut("Cont", right, y)

    if kind == "ptap":
        grow = implant_grow()
        bbox = grown(outer, grow)
        frame(cv, "pSD.drawing", bbox, grown(inner, -grow))
    else:
        well = grown(outer, r("NW_e"))
        near = grown((x0, y0, x1, y1), r("NW_c"))
        bbox = (min(well[0], near[0]), min(well[1], near[1]), max(well[2], near[2]), max(well[3], near[3]))
        cv.box("NWell.drawing", *bbox)
    return RingShape(outer, inner, bbox)


def frame(cv: Canvas, layer: str, outer: tuple, inner: tuple) -> None:
    """The closed band between two nested boxes, as four boxes."""
    cv.box(layer, outer[0], outer[1], outer[2], inner[1])
    cv.box(layer, outer[0], inner[3], outer[2], outer[3])
    cv.box(layer, outer[0], inner[1], inner[0], inner[3])
    cv.box(layer, inner[2], inner[1], outer[2], inner[3])


def grown(box: tuple, by: float) -> tuple[float, float, float, float]:
    return (snap(box[0] - by), snap(box[1] - by), snap(box[2] + by), snap(box[3] + by))


def cuts(start: float, stop: float) -> list[float]:
    """Centres of as many contacts as fit, at the least spacing, centred in [start, stop]."""
    pitch = r("Cnt_a") + r("Cnt_b")
    count = int((stop - start + r("Cnt_b")) // pitch + 1e-9)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2, up=False)
    return [snap(first + k * pitch) for k in range(count)]


def ring_faults(region: db.Region, layer: str = "guard") -> list[str]:
    """What keeps region from being one closed ring: exactly one polygon with exactly one hole."""
    merged = region.merged()
    pieces = merged.count()
    if pieces == 0:
        return [f"no {layer} ring"]
    problems = []
    if pieces > 1:
        problems.append(f"the {layer} ring is in {pieces} pieces, not one")
    holes = sum(polygon.holes() for polygon in merged.each())
    if holes == 0:
        problems.append(f"the {layer} ring is open: it encloses nothing")
    elif holes > 1:
        problems.append(f"the {layer} ring has {holes} holes, not one")
    return problems


def check(path: str | Path, cell: str | None, kind: str) -> list[str]:
    """The faults of the guard ring of kind in a GDS: its tie Activ (p+ outside any n-well for
    'ptap', n+ in n-well for 'ntap') and the Metal1 that lies on it. The top cell when cell is None."""
    if kind not in KINDS:
        raise ValueError(f"rings.check: unknown kind {kind!r}; known: {' '.join(KINDS)}")
    layout, top = read(path, cell)

    def region(name: str) -> db.Region:
        index = layout.find_layer(*kit.layer(name))
        return db.Region(top.begin_shapes_rec(index)) if index is not None else db.Region()

    activ, implant, well = region("Activ.drawing"), region("pSD.drawing"), region("NWell.drawing")
    tie = (activ & implant) - well if kind == "ptap" else (activ & well) - implant
    metal = region("Metal1.drawing").merged().interacting(tie)
    return ring_faults(tie, "Activ") + ring_faults(metal, "Metal1")

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit.layout.draw import Canvas, r, snap


@dataclass
class TapShape:
    metal: tuple[float, float, float, float]  # Metal1, also the tie's diffusion
    bbox: tuple[float, float, float, float]  # with its implant or well


def well_tap(cv: Canvas, kind: str, contacts: int = 1, x: float = 0.0, y: float = 0.0) -> TapShape:
    """A row of contacts on one diffusion from (x, y): 'ptap' is p+ on the substrate, 'ntap' n+ in its
    own patch of n-well."""
    from wolcellkit.primitives import Tap

    Tap(kind, contacts)
    cnt, space, enclosure = r("Cnt_a"), r("Cnt_b"), r("Cnt_c")
    width = snap(contacts * cnt + (contacts - 1) * space + 2 * enclosure)
    height = snap(cnt + 2 * enclosure)
    # the one-contact tie is squared up to the kit's least diffusion area
    least = snap(r("Act_d") ** 0.5)
    if width * height < r("Act_d"):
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


def even(value: float) -> float:
    """The next size at or above value whose half is on the grid."""
    return 2 * snap(value / 2)

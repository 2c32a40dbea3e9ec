"""Parts that the 6T and 8T cell layouts share: supply rails over their ties, wells, bitlines on
Metal2 and row lines on Metal3 with their via stacks.

Frame of both cells, bottom up: VSS rail over a substrate tie; row-line gate contacts; the NMOS
strip; the cross-coupling contacts; the PMOS strip in the n-well; VDD rail over an n-well tie.
Bitlines run on Metal2 at the left and right edges, row lines on Metal3 across the cell.
"""

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit.layout.draw import Canvas, even, r, snap
from wolcellkit.layout.mos import contact_diffusion

MARGIN = 0.005  # one grid step over a rule where two rules meet at a corner
# Placement choices, not rules: the Metal2 bitline's centre sits BITLINE_OFFSET outside the outer
# source/drain column (its Via1 pad joins that column's Metal1), and EDGE inside the cell's edge.
BITLINE_OFFSET = 0.2
EDGE = 0.3
FIRST_COLUMN = BITLINE_OFFSET + EDGE  # x of the first source/drain column


@dataclass(frozen=True)
class Dims:
    """Sizes that follow from the kit's rules, in um."""

    rail: float  # supply rail width and tie diffusion height
    m1pad: float  # square Metal1 pad on a gate contact (M1.d area)
    v1pad: float  # Metal1 or Metal2 around a Via1 with end caps on all sides
    line: float  # Metal1 line on a contact column
    m2: float  # Metal2 and Metal3 line width


def dims() -> Dims:
    hole = contact_diffusion()
    m1pad = even(max(r("Cnt_a") + 2 * r("M1_c1"), (r("M1_d")) ** 0.5) + MARGIN)
    return Dims(rail=hole, m1pad=m1pad, v1pad=snap(r("V1_a") + 2 * r("V1_c1")), line=r("Cnt_a"),
                m2=snap(max(r("Mn_a"), r("Vn_a") + 2 * r("Vn_c"))))


def tie_rail(cv: Canvas, net: str, y0: float, width: float, kind: str) -> tuple[float, float]:
    """A Metal1 rail [0, width] x [y0, y0 + rail] over a tie diffusion with contacts, labelled net.

    kind 'ptap' is a substrate tie (p+ under pSD); 'ntap' an n-well tie (n+, inside the well that
    the caller draws). Returns the rail's y span.
    """
    d = dims()
    inset = snap(max(r("NW_e"), r("pSD_c1")) + MARGIN)
    y1 = snap(y0 + d.rail)
    cv.box("Metal1.drawing", 0, y0, width, y1)
    cv.box("Activ.drawing", inset, y0, width - inset, y1)
    if kind == "ptap":
        grow = r("pSD_c1")
        cv.box("pSD.drawing", inset - grow, y0 - grow, width - inset + grow, y1 + grow)
    step = r("Cnt_a") + r("Cnt_b")
    usable = width - 2 * inset - 2 * r("Cnt_c") - r("Cnt_a")
    count = int(usable // step + 1e-9) + 1
    start = snap(width / 2 - (count - 1) * step / 2)
    for k in range(count):
        cv.cut("Cont", snap(start + k * step), snap((y0 + y1) / 2))
    cv.label("Metal1", net, 0, y0, width, y1)
    return y0, y1


def bitline(cv: Canvas, net: str, x: float, height: float, contact_x: float, contact_y: float) -> None:
    """A Metal2 bitline at x over the cell's height, joined to a contact column by Metal1 and a Via1."""
    d = dims()
    cv.box("Metal2.drawing", x - d.m2 / 2, 0, x + d.m2 / 2, height)
    cv.cut("Via1", x, contact_y)
    half = d.v1pad / 2
    cv.box("Metal1.drawing", min(x - half, contact_x - d.line / 2), contact_y - half,
           max(x + half, contact_x + d.line / 2), contact_y + half)
    cv.label("Metal2", net, x - d.m2 / 2, 0, x + d.m2 / 2, height)


def row_line(cv: Canvas, net: str, y: float, width: float) -> None:
    d = dims()
    cv.box("Metal3.drawing", 0, y - d.m2 / 2, width, y + d.m2 / 2)
    cv.label("Metal3", net, 0, y - d.m2 / 2, width, y + d.m2 / 2)


def row_stack(cv: Canvas, x: float, pad_y: float, line_y: float) -> None:
    """Via1 on a gate's Metal1 pad, a Metal2 riser to the row line, and a Via2 onto it."""
    d = dims()
    half = d.v1pad / 2
    cv.cut("Via1", x, pad_y)
    cv.cut("Via2", x, line_y)
    lo, hi = min(pad_y, line_y) - half, max(pad_y, line_y) + half
    need = r("Mn_d") / d.m2  # Metal2 area
    if hi - lo < need:
        grow = snap(need - (hi - lo) + MARGIN)
        if line_y <= pad_y:
            lo -= grow
        else:
            hi += grow
    cv.box("Metal2.drawing", x - d.m2 / 2, snap(lo, up=False), x + d.m2 / 2, snap(hi))


def via_pad(cv: Canvas, x: float, y: float) -> None:
    """Via1 with Metal1 (a gate pad's size, for M1.d) and Metal2 around it, with end caps on all sides."""
    d = dims()
    cv.cut("Via1", x, y)
    cv.centred("Metal1.drawing", x, y, d.m1pad, d.m1pad)
    cv.centred("Metal2.drawing", x, y, d.m2, d.v1pad)


def wells(cv: Canvas, width: float, nwell_y0: float, nwell_y1: float) -> None:
    cv.box("NWell.drawing", 0, nwell_y0, width, nwell_y1)


@dataclass(frozen=True)
class Frame:
    x_bl: float
    x_blb: float
    width: float
    height: float


def frame(cv: Canvas, first_sd: float, last_sd: float, vss0: float, vdd0: float, pmos_low: float) -> Frame:
    """Both cells' frame: bitline places, the VSS and VDD rails over their ties, and the n-well
    from NW.c under the PMOS strip to NW.e over the VDD tie."""
    x_bl, x_blb = snap(first_sd - BITLINE_OFFSET), snap(last_sd + BITLINE_OFFSET)
    width = snap(x_blb + EDGE)
    tie_rail(cv, "VSS", vss0, width, "ptap")
    _, vdd1 = tie_rail(cv, "VDD", vdd0, width, "ntap")
    height = snap(vdd1 + r("NW_e"))
    wells(cv, width, snap(pmos_low - r("NW_c")), height)
    return Frame(x_bl, x_blb, width, height)


def psd_over(cv: Canvas, active: tuple[float, float, float, float], gates: tuple[float, float, float, float]) -> None:
    """pSD over a PMOS strip: pSD.c around its diffusion and pSD.i around its gates."""
    ax0, ay0, ax1, ay1 = active
    gx0, gy0, gx1, gy1 = gates
    c, i = r("pSD_c"), r("pSD_i")
    cv.box("pSD.drawing", min(ax0 - c, gx0 - i), min(ay0 - c, gy0 - i), max(ax1 + c, gx1 + i), max(ay1 + c, gy1 + i))

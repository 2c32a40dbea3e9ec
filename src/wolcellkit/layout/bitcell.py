"""Parts that the 6T and 8T cell layouts share: gate contacts with their pads, pitches along a
diffusion, Metal2 stubs up to the Metal3 row lines, bitlines, and the quarter turn.

Both cells are drawn lying down, x along the diffusions, and stood up at the end.
"""

from __future__ import annotations

from wolcellkit.layout.draw import Canvas, even, r, snap
from wolcellkit.layout.mos import contact_diffusion, gate_to_active

MARGIN = 0.005  # one grid step over a rule where two rules meet at a corner


def poly_pad() -> float:
    return snap(r("Cnt_a") + 2 * r("Cnt_d"))


def pad_metal() -> tuple[float, float]:
    """Long and short side of the Metal1 pad on a gate contact that also holds a Via1."""
    short = snap(max(r("Cnt_a") + 2 * r("M1_c1"), r("V1_a") + 2 * r("V1_c")))
    return max(snap(r("V1_a") + 2 * r("V1_c1")), even(r("M1_d") / short)), short


def pad_clearance() -> float:
    """Centre of a gate contact to the nearest diffusion."""
    return snap(max(r("Cnt_a") / 2 + r("Cnt_e"), poly_pad() / 2 + gate_to_active()))


def gate_to_contact(l: float, w: float) -> float:
    """Gate centre to the centre of the next contact; a gate narrower than the contact's diffusion
    keeps Gat.d from it."""
    if w >= contact_diffusion() - 1e-9:
        return snap(l / 2 + r("Cnt_f") + r("Cnt_a") / 2)
    return snap(l / 2 + gate_to_active() + contact_diffusion() / 2)


def gate_to_gate(l: float, w1: float, w2: float) -> float:
    """Gate centre to gate centre across shared diffusion with no contact."""
    if abs(w1 - w2) < 1e-9:
        return snap(l + r("Gat_b"))
    return snap(l + r("Act_c") + gate_to_active())


def gate_contact(cv: Canvas, x: float, y: float, along: str | None) -> None:
    """A poly landing with one contact; its Metal1 pad lies along x or y, or is left to a run."""
    side = poly_pad()
    cv.centred("GatPoly.drawing", x, y, side, side)
    cv.cut("Cont", x, y)
    if along is not None:
        long, short = pad_metal()
        cv.centred("Metal1.drawing", x, y, *((long, short) if along == "x" else (short, long)))


def spaced(a: tuple[float, float, float, float], b: tuple[float, float, float, float], what: str) -> None:
    """Two Metal1 boxes given by centre and size keep M1.b, measured corner to corner."""
    dx = abs(a[0] - b[0]) - (a[2] + b[2]) / 2
    dy = abs(a[1] - b[1]) - (a[3] + b[3]) / 2
    gap = (max(dx, 0) ** 2 + max(dy, 0) ** 2) ** 0.5
    if gap < r("M1_b") - 1e-6:
        raise ValueError(f"{what} are {gap:.3f} um apart, under M1.b")


def via_slack(side: float, capped: bool = True) -> float:
    """How far a Via1 may move off centre along a pad side of this length, the side being the one
    with the end caps or not."""
    enclosure = r("V1_c1") if capped else r("V1_c")
    return snap(max(0.0, side / 2 - r("V1_a") / 2 - enclosure), up=False)


def stub_width() -> float:
    return even(max(r("Mn_a"), r("V1_a") + 2 * r("Mn_c"), r("Vn_a") + 2 * r("Vn_c")) + MARGIN)


def stub_end() -> float:
    """A via's centre to the end of its Metal2 stub."""
    return snap(max(r("V1_a"), r("Vn_a")) / 2 + r("Vn_c1"))


def stub(cv: Canvas, x: float, y: float, line_x: float, grow: int = 0) -> None:
    """Via1 at (x, y) and Via2 at (line_x, y) on one Metal2 stub along x, long enough for M2.d;
    grow says which way the stub lengthens (-1 left, 1 right, 0 both)."""
    cv.cut("Via1", x, y)
    cv.cut("Via2", line_x, y)
    width, end = stub_width(), stub_end()
    low, high = min(x, line_x) - end, max(x, line_x) + end
    need = snap(r("Mn_d") / width) - (high - low)
    if need > 0:
        if grow > 0:
            high += need
        elif grow < 0:
            low -= need
        else:
            low, high = low - need / 2, high + need / 2
    cv.box("Metal2.drawing", snap(low, up=False), y - width / 2, snap(high), y + width / 2)


def row_line(cv: Canvas, net: str, x: float, height: float) -> None:
    """A Metal3 row line across the lying cell at x, labelled."""
    half = r("Mn_a") / 2
    cv.box("Metal3.drawing", x - half, 0.0, x + half, height)
    cv.label("Metal3", net, x - half, 0.0, x + half, height)


def bitline(cv: Canvas, net: str, x: float, contact_y: float, y: float, length: float, grow: int = -1) -> None:
    """A Metal2 bitline along the lying cell at y, fed from the contact at (x, contact_y) by a Metal1
    column and a Via1 whose pad lengthens for M1.d downwards (grow -1) or upwards (1)."""
    half = r("Mn_a") / 2
    pad_w, cap = snap(r("V1_a") + 2 * r("V1_c")), snap(r("V1_a") / 2 + r("V1_c1"))
    extra = max(0.0, even(r("M1_d") / pad_w) - 2 * cap)
    # the column is as wide as the via pad, to leave no notch between pad and contact metal
    cv.box("Metal1.drawing", x - pad_w / 2, min(contact_y, y), x + pad_w / 2, max(contact_y, y))
    if grow < 0:
        cv.box("Metal1.drawing", x - pad_w / 2, y - cap - extra, x + pad_w / 2, y + cap)
    else:
        cv.box("Metal1.drawing", x - pad_w / 2, y - cap, x + pad_w / 2, y + cap + extra)
    cv.cut("Via1", x, y)
    # the line overhangs both ends by a via's end cap, as its mirrored neighbours' lines do
    end = snap(r("V1_a") / 2 + r("Vn_c1"))
    cv.box("Metal2.drawing", -end, y - half, length + end, y + half)
    cv.label("Metal2", net, 0.0, y - half, length, y + half)


def stand_up(cv: Canvas, height: float) -> None:
    """Turn the lying cell a quarter turn counter-clockwise, its box back at the origin."""
    import klayout.db as db

    from wolcellkit.layout.draw import nm

    cv.cell.transform(db.Trans(1, False, nm(height), 0))


def storage_net(cv: Canvas, name: str, run_y: float, columns: tuple[tuple[float, float], ...], gate_x: float,
                text_x: float) -> None:
    """A storage net's Metal1 run at run_y from its contact columns, given as (x, contact y), to the
    other net's gate contact at gate_x, where the run ends in an end cap; labelled with a text."""
    line = r("Cnt_a") / 2
    xs = [x for x, _ in columns]
    low = min(xs) - line if min(xs) < gate_x else gate_x - line - r("M1_c1")
    high = max(xs) + line if max(xs) > gate_x else gate_x + line + r("M1_c1")
    cv.box("Metal1.drawing", low, run_y - line, high, run_y + line)
    for x, y in columns:
        cv.box("Metal1.drawing", x - line, min(y, run_y - line), x + line, max(y, run_y + line))
    cv.text("Metal1", name, text_x, run_y)


def rails(cv: Canvas, length: float, vdd_y: float, x: float, vss_top: float, vdd_bottom: float) -> None:
    """VSS and VDD rails on Metal1 centred on the lying cell's long edges, labelled, and the supply
    columns at x from the NMOS contact (up to vss_top) and the PMOS contact (from vdd_bottom)."""
    rail, line = r("M1_a") / 2, r("Cnt_a") / 2
    cv.box("Metal1.drawing", 0.0, -rail, length, rail)
    cv.box("Metal1.drawing", 0.0, vdd_y - rail, length, vdd_y + rail)
    cv.box("Metal1.drawing", x - line, -rail, x + line, vss_top)
    cv.box("Metal1.drawing", x - line, vdd_bottom, x + line, vdd_y)
    cv.label("Metal1", "VSS", 0.0, -rail, length, rail)
    cv.label("Metal1", "VDD", 0.0, vdd_y - rail, length, vdd_y + rail)

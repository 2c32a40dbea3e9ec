"""A row of MOS devices on one diffusion strip, gates vertical, as small as the two bitcells need.

The strip has n gates and n + 1 source/drain places. Every gate sits at a contacted pitch, so that a
contact may stand at any source/drain place; a place without a contact is shared diffusion. A
device narrower than a contact's diffusion gets a widened ("dog-bone") region around the contact,
kept Gat.d from the neighbouring gates. The strip is drawn from one edge: 'bottom' for NMOS (it
grows up) and 'top' for PMOS (it grows down), so that all widening falls on one side.
"""

from __future__ import annotations

from dataclasses import dataclass, field

from wolcellkit.layout.draw import Canvas, r, snap


def contacted_pitch(l: float) -> float:
    """Gate to gate, with a contact between that may sit in widened diffusion."""
    gap = max(r("Cnt_f"), r("Gat_d") + r("Cnt_c"))
    return snap(l + 2 * gap + r("Cnt_a"))


def contact_diffusion() -> float:
    """Width of diffusion that holds one contact: Cnt.a plus Cnt.c on both sides."""
    return snap(r("Cnt_a") + 2 * r("Cnt_c"))


@dataclass
class Strip:
    """Where a strip's parts landed, in um."""

    gate_x: list[float]
    sd_x: list[float]
    gate_band: list[tuple[float, float]]  # y extent of each channel
    contacts: dict[int, tuple[float, float]] = field(default_factory=dict)  # place: y span of its contact stack
    far: float = 0.0  # the y of the strip's far edge (its tallest device)
    left: float = 0.0
    right: float = 0.0


def strip(cv: Canvas, kind: str, x0: float, edge: float, align: str, widths: list[float],
          contacted: list[bool], l: float) -> Strip:
    """Draw Activ, GatPoly over each channel with end caps, contacts and Metal1 on the contacts.

    x0 is the x of the first source/drain place; widths are the gates' W; contacted says, for each of
    the len(widths) + 1 places, whether it takes a contact. Returns the positions for routing.
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"kind must be nmos or pmos, not {kind}")
    if align not in ("bottom", "top"):
        raise ValueError(f"align must be bottom or top, not {align}")
    if len(contacted) != len(widths) + 1:
        raise ValueError("a strip of n gates has n + 1 source/drain places")
    pitch, cnt, enc = contacted_pitch(l), r("Cnt_a"), r("Cnt_c")
    hole = contact_diffusion()
    sign = 1 if align == "bottom" else -1

    def band(h: float) -> tuple[float, float]:
        return (edge, edge + h) if sign > 0 else (edge - h, edge)

    sd_x = [snap(x0 + i * pitch) for i in range(len(widths) + 1)]
    gate_x = [snap(x0 + (i + 0.5) * pitch) for i in range(len(widths))]
    bands = [band(w) for w in widths]
    found = Strip(gate_x, sd_x, bands)
    # Channels, each reaching Act.c beyond its gate on both sides, so that a wider device keeps its
    # full width for that far before the diffusion narrows to a neighbour's.
    reach = snap(l / 2 + r("Act_c"))
    for i, w in enumerate(widths):
        lo, hi = bands[i]
        cv.box("Activ.drawing", max(sd_x[0], gate_x[i] - reach), lo, min(sd_x[-1], gate_x[i] + reach), hi)
    # Contacted places: a region that holds the contact stack, at least a contact's diffusion wide.
    for j, has in enumerate(contacted):
        near = [widths[k] for k in (j - 1, j) if 0 <= k < len(widths)]
        if not has:
            if j in (0, len(widths)):
                raise ValueError("an end of a strip needs a contact")
            continue
        h = max(hole, min(near))
        lo, hi = band(h)
        cv.box("Activ.drawing", sd_x[j] - hole / 2, lo, sd_x[j] + hole / 2, hi)
        count = max(1, int((h - 2 * enc + r("Cnt_b")) // (cnt + r("Cnt_b")) + 1e-9))
        first = lo + enc + cnt / 2 if sign > 0 else hi - enc - cnt / 2
        ys = [snap(first + sign * k * (cnt + r("Cnt_b")), up=sign > 0) for k in range(count)]
        for y in ys:
            cv.cut("Cont", sd_x[j], y)
        top, bottom = max(ys) + cnt / 2, min(ys) - cnt / 2
        cv.box("Metal1.drawing", sd_x[j] - cnt / 2, bottom - r("M1_c1"), sd_x[j] + cnt / 2, top + r("M1_c1"))
        found.contacts[j] = (bottom, top)
    # Gates with end caps on both sides.
    cap = r("Gat_c")
    for i, x in enumerate(gate_x):
        lo, hi = bands[i]
        cv.box("GatPoly.drawing", x - l / 2, lo - cap, x + l / 2, hi + cap)
    tall = max(max(widths), hole)
    found.far = edge + sign * tall
    found.left, found.right = sd_x[0] - hole / 2, sd_x[-1] + hole / 2
    return found


def poly_contact(cv: Canvas, x: float, y: float, m1: float) -> None:
    """A GatPoly landing with one contact and a square Metal1 pad of side m1, centred at x, y."""
    cnt = r("Cnt_a")
    side = snap(cnt + 2 * r("Cnt_d"))
    cv.centred("GatPoly.drawing", x, y, side, side)
    cv.cut("Cont", x, y)
    cv.centred("Metal1.drawing", x, y, m1, m1)


def gate_to_active() -> float:
    return r("Gat_d")


def stack_pitch(l: float) -> float:
    gap = max(r("Cnt_f"), gate_to_active() + r("Cnt_c"))
    return snap(l + 2 * gap + r("Cnt_a"))


@dataclass
class Row:
    """A drawn diffusion row: where its places, gates and levels landed, in um."""

    place_x: list[float]
    gate_x: list[float]
    places: list[str]
    gates: list[str]
    source: tuple[float, float, float, float]  # Metal1 rail
    active: tuple[float, float, float, float]
    column_top: float  # highest Metal1 of any place column, via pads included
    via_y: float  # centre of the Via1 pads on the places that are not source


def row(cv: Canvas, spec, x: float = 0.0, y: float = 0.0) -> Row:
    """The diffusion of a Stack or Pair from (x, y): a source rail on Metal1 along the bottom,
    contacts on every place, a Via1 pad on every place that is not the source, the fingers with their
    end caps, and the dummies taken down to contacts on the rail."""
    kind, w, l = spec.kind, spec.w, spec.l
    places, gates = spec.places(), spec.gates()
    pitch, hole, cnt = stack_pitch(l), contact_diffusion(), r("Cnt_a")
    end = r("M1_c1")

    # contact stack and via pad of a place, relative to the bottom of the diffusion
    tall = max(w, hole)
    count = max(1, int((tall - 2 * r("Cnt_c") + r("Cnt_b")) // (cnt + r("Cnt_b")) + 1e-9))
    span = count * cnt + (count - 1) * r("Cnt_b")
    first = snap(tall / 2 - span / 2 + cnt / 2)
    offsets = [snap(first + k * (cnt + r("Cnt_b"))) for k in range(count)]
    via_side = snap(r("V1_a") + 2 * r("V1_c"))
    via_tall = max(snap(r("V1_a") + 2 * r("V1_c1")), 2 * snap(r("M1_d") / via_side / 2))
    via_at = snap((offsets[0] + offsets[-1]) / 2)
    low = min(offsets[0] - cnt / 2 - end, via_at - via_tall / 2)
    high = max(offsets[-1] + cnt / 2 + end, via_at + via_tall / 2)

    # source rail and the dummies' gate pads on it
    rail = snap(cnt + 2 * end)
    rail_y = snap(y + rail / 2)
    pad = snap(cnt + 2 * r("Cnt_d"))
    ya = snap(max(rail_y + pad / 2 + gate_to_active(), rail_y + cnt / 2 + r("Cnt_e"),
                  y + rail + r("M1_b") - low))
    place_x = [snap(x + hole / 2 + k * pitch) for k in range(len(places))]
    gate_x = [snap(x + hole / 2 + (k + 0.5) * pitch) for k in range(len(gates))]
    left, right = x, snap(place_x[-1] + hole / 2)
    cv.box("Metal1.drawing", left, y, right, y + rail)

    # diffusion, widened at the contacts when narrower than a contact
    cv.box("Activ.drawing", left, ya, right, ya + w)
    for px in place_x:
        cv.box("Activ.drawing", px - hole / 2, ya, px + hole / 2, ya + tall)
    top = snap(ya + tall)

    # contacts, columns and via pads
    via_y = snap(ya + via_at)
    for px, net in zip(place_x, places):
        for offset in offsets:
            cv.cut("Cont", px, snap(ya + offset))
        bottom = y if net == "S" else snap(ya + offsets[0] - cnt / 2 - end)
        cv.box("Metal1.drawing", px - cnt / 2, bottom, px + cnt / 2, snap(ya + offsets[-1] + cnt / 2 + end))
        if net != "S":
            cv.centred("Metal1.drawing", px, via_y, via_side, via_tall)
            cv.cut("Via1", px, via_y)

    # fingers; dummies reach down to a contact on the rail
    cap = r("Gat_c")
    for gx, net in zip(gate_x, gates):
        if net == "S":
            cv.centred("GatPoly.drawing", gx, rail_y, pad, pad)
            cv.cut("Cont", gx, rail_y)
            cv.box("GatPoly.drawing", gx - l / 2, rail_y, gx + l / 2, top + cap)
        else:
            cv.box("GatPoly.drawing", gx - l / 2, ya - cap, gx + l / 2, top + cap)

    if kind == "pmos":
        grow = max(r("pSD_c"), r("pSD_i"))
        cv.box("pSD.drawing", left - grow, ya - grow, right + grow, top + grow)
        grow = r("NW_c")
        cv.box("NWell.drawing", left - grow, ya - grow, right + grow, top + grow)
    return Row(place_x, gate_x, places, gates, (left, y, right, y + rail), (left, ya, right, top),
               snap(ya + high), via_y)


@dataclass
class StackShape:
    row: Row
    drain: tuple[float, float, float, float]  # Metal2 strip
    gate: tuple[float, float, float, float]  # Metal1 strip
    bbox: tuple[float, float, float, float]

    @property
    def source(self) -> tuple[float, float, float, float]:
        return self.row.source


def mos_stack(cv: Canvas, kind: str, w: float, l: float, fingers: int, dummies: int = 1,
              x: float = 0.0, y: float = 0.0) -> StackShape:
    """One device of fingers on a shared diffusion from (x, y), with dummies at both ends: source rail
    on Metal1 below, drains joined on Metal2 across the diffusion, gates joined by a poly bar above."""
    from wolcellkit.primitives import Stack

    spec = Stack(kind, w, l, fingers, dummies)
    found = row(cv, spec, x, y)
    cnt, end = r("Cnt_a"), r("M1_c1")
    v1pad = snap(r("V1_a") + 2 * r("V1_c1"))

    # drains on Metal2
    drains = [px for px, net in zip(found.place_x, found.places) if net != "S"]
    d0, d1 = widen(min(drains) - r("Mn_a") / 2, max(drains) + r("Mn_a") / 2, r("Mn_d") / v1pad)
    drain = (d0, found.via_y - v1pad / 2, d1, found.via_y + v1pad / 2)
    cv.box("Metal2.drawing", *drain)

    # poly bar over the real fingers, one contact on each
    real = [gx for gx, net in zip(found.gate_x, found.gates) if net != "S"]
    pad = snap(cnt + 2 * r("Cnt_d"))
    strip = snap(cnt + 2 * end)
    gate_y = snap(max(found.column_top + r("M1_b") + end, found.active[3] + r("Cnt_e")) + cnt / 2)
    half = max(l / 2, pad / 2)
    cv.box("GatPoly.drawing", snap(min(real) - half, up=False),
           snap(min(found.active[3] + gate_to_active(), gate_y - pad / 2), up=False),
           snap(max(real) + half), snap(gate_y + pad / 2))
    g0, g1 = widen(min(real) - cnt / 2 - end, max(real) + cnt / 2 + end, r("M1_d") / strip)
    gate = (g0, gate_y - strip / 2, g1, gate_y + strip / 2)
    cv.box("Metal1.drawing", *gate)
    for gx in real:
        cv.cut("Cont", gx, gate_y)

    left, bottom, right, _ = found.source
    upper = max(gate[3], snap(gate_y + pad / 2))
    return StackShape(found, drain, gate, (min(left, d0, g0), bottom, max(right, d1, g1), upper))


def widen(low: float, high: float, least: float) -> tuple[float, float]:
    """[low, high] grown about its middle to at least least, on the grid."""
    if high - low < least:
        middle = (low + high) / 2
        low, high = middle - least / 2, middle + least / 2
    return snap(low, up=False), snap(high)

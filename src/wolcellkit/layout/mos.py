"""MOS devices on shared diffusion, gates vertical: the stack of fingers with dummies (mos_stack)
and the chain of unequal devices in series that the bitcells are drawn from (chain).

A device narrower than a contact's diffusion gets a widened ("dog-bone") region around the contact,
kept Gat.d from the neighbouring gates.
"""

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit.layout.draw import Canvas, r, snap


def contact_diffusion() -> float:
    """Width of diffusion that holds one contact: Cnt.a plus Cnt.c on both sides."""
    return snap(r("Cnt_a") + 2 * r("Cnt_c"))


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


@dataclass
class Chain:
    """Where a chain's parts landed, in um (the chain's own axes: x along the diffusion)."""

    gate_x: list[float]
    place_x: list[float]
    bands: list[tuple[float, float]]  # y extent of each channel
    regions: dict[int, tuple[float, float, float, float]]  # contacted place: its diffusion box
    contacts: dict[int, list[float]]  # contacted place: y of each contact
    low: float = 0.0  # lowest and highest diffusion
    high: float = 0.0


def chain(cv: Canvas, kind: str, gates: list[tuple[float, float]], places: list[tuple[float, bool]],
          edge: float, align: str, l: float, caps: dict[int, str] | None = None) -> Chain:
    """Devices in series on one diffusion, each gate at its own x: the MOS stack of a bitcell.

    gates are (x, w) left to right; places are (x, contacted), one more than the gates, the ends
    contacted. Channels sit on one edge: 'bottom' grows up from it, 'top' down. A place narrower than
    a contact's diffusion is widened around its contact. Every spacing is checked against the rules
    that bind it before anything is drawn. caps gives, for a contacted place, the direction of its
    Metal1 end caps ('y' by default, or 'x').
    """
    if kind not in ("nmos", "pmos"):
        raise ValueError(f"chain: kind must be nmos or pmos, not {kind}")
    if align not in ("bottom", "top"):
        raise ValueError(f"chain: align must be bottom or top, not {align}")
    if len(places) != len(gates) + 1 or not gates:
        raise ValueError("chain: n gates need n + 1 places")
    if not (places[0][1] and places[-1][1]):
        raise ValueError("chain: both ends need a contact")
    caps = caps or {}
    hole, cnt, half = contact_diffusion(), r("Cnt_a"), l / 2
    sign = 1 if align == "bottom" else -1

    def band(h: float) -> tuple[float, float]:
        return (edge, snap(edge + h)) if sign > 0 else (snap(edge - h), edge)

    # spacing checks
    xs = [places[0][0]]
    for (gx, _), (px, _) in zip(gates, places[1:]):
        xs += [gx, px]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("chain: places and gates must alternate left to right")
    heights = {}
    for j, (px, contacted) in enumerate(places):
        near = [gates[k] for k in (j - 1, j) if 0 <= k < len(gates)]
        if contacted:
            heights[j] = max(hole, min(w for _, w in near))
            for gx, w in near:
                if abs(px - gx) - half - cnt / 2 < r("Cnt_f") - 1e-9:
                    raise ValueError(f"chain: contact at x = {px} is under Cnt.f from the gate at x = {gx}")
                if w < heights[j] - 1e-9 and abs(px - gx) - half - hole / 2 < gate_to_active() - 1e-9:
                    raise ValueError(f"chain: widened diffusion at x = {px} is under Gat.d from the gate at x = {gx}")
        else:
            (ax, aw), (bx, bw) = near
            space = bx - ax - l
            if space < r("Gat_b") - 1e-9:
                raise ValueError(f"chain: gates at x = {ax} and {bx} are under Gat.b apart")
            if abs(aw - bw) > 1e-9 and space < r("Act_c") + gate_to_active() - 1e-9:
                raise ValueError(f"chain: the wider of the gates at x = {ax} and {bx} needs Act.c and Gat.d between them")

    # channels: Act.c beyond the gate, or on to the next gate where the neighbour is as wide
    found = Chain([g for g, _ in gates], [p for p, _ in places], [band(w) for _, w in gates], {}, {})
    for i, (gx, w) in enumerate(gates):
        left, right = snap(gx - half - r("Act_c"), up=False), snap(gx + half + r("Act_c"))
        if not places[i][1] and gates[i - 1][1] >= w:
            left = gates[i - 1][0] - half
        elif places[i][1]:
            left = min(left, snap(places[i][0] + hole / 2))
        if not places[i + 1][1] and gates[i + 1][1] >= w:
            right = gates[i + 1][0] + half
        elif places[i + 1][1]:
            right = max(right, snap(places[i + 1][0] - hole / 2, up=False))
        lo, hi = found.bands[i]
        cv.box("Activ.drawing", left, lo, right, hi)

    # contacted places, their contacts and Metal1
    step = cnt + r("Cnt_b")
    for j, h in heights.items():
        px = places[j][0]
        lo, hi = band(h)
        found.regions[j] = (snap(px - hole / 2, up=False), lo, snap(px + hole / 2), hi)
        cv.box("Activ.drawing", *found.regions[j])
        count = max(1, int((h - 2 * r("Cnt_c") + r("Cnt_b")) // step + 1e-9))
        first = lo + r("Cnt_c") + cnt / 2 if sign > 0 else hi - r("Cnt_c") - cnt / 2
        ys = sorted(snap(first + sign * k * step, up=sign > 0) for k in range(count))
        found.contacts[j] = ys
        for y in ys:
            cv.cut("Cont", px, y)
        end = r("M1_c1")
        if caps.get(j, "y") == "x":
            cv.box("Metal1.drawing", px - cnt / 2 - end, ys[0] - cnt / 2, px + cnt / 2 + end, ys[-1] + cnt / 2)
        else:
            cv.box("Metal1.drawing", px - cnt / 2, ys[0] - cnt / 2 - end, px + cnt / 2, ys[-1] + cnt / 2 + end)

    # gates with end caps
    for (gx, _), (lo, hi) in zip(gates, found.bands):
        cv.box("GatPoly.drawing", gx - half, lo - r("Gat_c"), gx + half, hi + r("Gat_c"))
    spans = found.bands + [(b[1], b[3]) for b in found.regions.values()]
    found.low, found.high = min(s[0] for s in spans), max(s[1] for s in spans)
    return found

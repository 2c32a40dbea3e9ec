from __future__ import annotations

from wolcellkit.layout.draw import Canvas, r, snap
from wolcellkit.layout.mos import mos_stack
from wolcellkit.layout.pair import cc_pair
from wolcellkit.layout.rings import TapShape, guard_ring, well_tap
from wolcellkit.primitives import DEMOS, Demo, Pair, Ringed, Stack, Tap, bulk, held


def tie_below(cv: Canvas, kind: str, bbox: tuple, contacts: int | None = None) -> TapShape:
    """A bulk tie labelled with its net, its Metal1 M1.b under bbox, as many contacts as bbox is wide."""
    x0, y0, x1, _ = bbox
    step = r("Cnt_a") + r("Cnt_b")
    contacts = contacts or max(1, int((x1 - x0 - 2 * r("Cnt_c") + r("Cnt_b")) // step))
    size = well_tap(Canvas("size"), kind, contacts)
    tap_y = snap(y0 - r("M1_b") - size.metal[3], up=False)
    tap = well_tap(cv, kind, contacts, x=snap((x0 + x1 - size.bbox[2]) / 2), y=tap_y)
    cv.label("Metal1", bulk(kind), *tap.metal)
    return tap


def stack_with_tap(cv: Canvas, stack: Stack, contacts: int | None = None) -> None:
    shape = mos_stack(cv, stack.kind, stack.w, stack.l, stack.fingers, stack.dummies)
    cv.label("Metal1", "S", *shape.source)
    cv.label("Metal2", "D", *shape.drain)
    cv.label("Metal1", "G", *shape.gate)

    tie = "ptap" if stack.kind == "nmos" else "ntap"
    tap = tie_below(cv, tie, shape.bbox, contacts)

    # one well from the stack's down to the tie's
    if stack.kind == "pmos":
        active = shape.row.active
        grow = r("NW_c")
        cv.box("NWell.drawing", min(active[0] - grow, tap.bbox[0]), tap.bbox[1],
               max(active[2] + grow, tap.bbox[2]), active[1])


def pair_with_tap(cv: Canvas, pair: Pair) -> None:
    shape = cc_pair(cv, pair.w, pair.l, pair.units, pair.dummies)
    cv.label("Metal1", "S", *shape.source)
    for net, box in shape.buses.items():
        cv.label("Metal3", net, *box)

    tie_below(cv, "ptap", shape.bbox)


def ringed_stack(cv: Canvas, part: Ringed) -> None:
    stack = part.stack
    shape = mos_stack(cv, stack.kind, stack.w, stack.l, stack.fingers, stack.dummies)
    cv.label("Metal1", "S", *shape.source)
    cv.label("Metal2", "D", *shape.drain)
    cv.label("Metal1", "G", *shape.gate)

    # the ring is the only bulk tie; it encloses what was drawn, since a PMOS stack's pSD reaches past its bbox
    ring = guard_ring(cv, cv.bbox_um(), part.ring)
    x0, y0, x1, _ = ring.outer
    cv.label("Metal1", bulk(stack.kind), x0, y0, x1, ring.inner[1])


def draw(demo: Demo) -> Canvas:
    cv = Canvas(demo.name)
    part = demo.part
    if isinstance(part, Stack):
        stack_with_tap(cv, part)
    elif isinstance(part, Tap):
        stack_with_tap(cv, held(part), part.contacts)
    elif isinstance(part, Ringed):
        ringed_stack(cv, part)
    elif isinstance(part, Pair):
        pair_with_tap(cv, part)
    else:
        raise ValueError(f"{demo.name}: no drawing for {type(part).__name__}")
    return cv


CELLS = {demo.name: demo for demo in DEMOS}

from __future__ import annotations

from wolcellkit.layout.draw import Canvas, r, snap
from wolcellkit.layout.mos import mos_stack
from wolcellkit.layout.rings import guard_ring, well_tap
from wolcellkit.primitives import DEMOS, Demo, Ringed, Stack, Tap, bulk, held


def stack_with_tap(cv: Canvas, stack: Stack, contacts: int | None = None) -> None:
    shape = mos_stack(cv, stack.kind, stack.w, stack.l, stack.fingers, stack.dummies)
    cv.label("Metal1", "S", *shape.source)
    cv.label("Metal2", "D", *shape.drain)
    cv.label("Metal1", "G", *shape.gate)

    # bulk tie below the source rail, as many contacts as the stack is wide
    tie = "ptap" if stack.kind == "nmos" else "ntap"
    x0, y0, x1, _ = shape.bbox
    step = r("Cnt_a") + r("Cnt_b")
    contacts = contacts or max(1, int((x1 - x0 - 2 * r("Cnt_c") + r("Cnt_b")) // step))
    size = well_tap(Canvas("size"), tie, contacts)
    tap_y = snap(y0 - r("M1_b") - size.metal[3], up=False)
    tap = well_tap(cv, tie, contacts, x=snap((x0 + x1 - size.bbox[2]) / 2), y=tap_y)
    cv.label("Metal1", bulk(stack.kind), *tap.metal)

    if stack.kind == "pmos":
        grow = r("NW_c")
        active = shape.row.active
        cv.box("NWell.drawing", min(active[0] - grow, tap.bbox[0]), tap.bbox[1],
               max(active[2] + grow, tap.bbox[2]), active[3] + grow)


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
    else:
        raise ValueError(f"{demo.name}: no drawing for {type(part).__name__}")
    return cv


CELLS = {demo.name: demo for demo in DEMOS}

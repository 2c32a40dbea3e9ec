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

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit import kit
from wolcellkit.layout.draw import Canvas, r, snap
from wolcellkit.layout.mos import Row, gate_to_active, row

Box = tuple[float, float, float, float]


@dataclass
class PairShape:
    row: Row
    buses: dict[str, Box]  # Metal3, by net: DA DB GA GB
    stubs: dict[str, list[Box]]  # Metal2, by net
    gates: list[tuple[float, str]]  # x of every finger with its gate net, dummies included
    bbox: Box

    @property
    def source(self) -> Box:
        return self.row.source


def cc_pair(cv: Canvas, w: float, l: float, units: int, dummies: int = 1,
            x: float = 0.0, y: float = 0.0) -> PairShape:
    """Two matched NMOS in common centroid from (x, y): source rail on Metal1 below, drains on two
    Metal3 buses under the rail, gates on two Metal3 buses above the row."""
    from wolcellkit.primitives import Pair

    spec = Pair(w, l, units, dummies)
    found = row(cv, spec, x, y)
    cnt, end = r("Cnt_a"), r("M1_c1")
    via1, via2 = r("V1_a"), r("Vn_a")
    stub = r("Mn_a")
    bus = snap(via2 + 2 * r("Vn_c1"))
    track = snap(bus + r("Mn_b"))

    # one unit per drain place: S g D g S
    units_at = [(px, net[1]) for px, net in zip(found.place_x, found.places) if net != "S"]
    pitch = found.gate_x[1] - found.gate_x[0]

    # gate pad over each drain place, kept clear of the columns and of the drain's Metal2
    pad_tall = snap(cnt + 2 * end)
    pad_wide = max(snap(via1 + 2 * r("V1_c1")), 2 * snap(r("M1_d") / pad_tall / 2))
    drain_top = found.via_y + via1 / 2 + r("V1_c1")
    gate_y = snap(max(found.column_top + r("M1_b") + pad_tall / 2,
                      found.active[3] + r("Cnt_e") + cnt / 2,
                      drain_top + r("Mn_b") + via1 / 2 + r("V1_c1")))

    # poly bar over each unit's two fingers, its contact over the drain
    poly = snap(cnt + 2 * r("Cnt_d"))
    half = max(snap(pitch / 2 + l / 2), poly / 2)
    bar_low = snap(min(found.active[3] + gate_to_active(), gate_y - poly / 2), up=False)
    for px, _ in units_at:
        cv.box("GatPoly.drawing", px - half, bar_low, px + half, snap(gate_y + poly / 2))
        cv.cut("Cont", px, gate_y)
        cv.centred("Metal1.drawing", px, gate_y, pad_wide, pad_tall)
        cv.cut("Via1", px, gate_y)

    # Metal3 tracks: gates above the pads, drains below the rail
    gate_tracks = [snap(gate_y + track), snap(gate_y + 2 * track)]
    rail_low = found.source[1]
    drain_tracks = [snap(rail_low - bus / 2 - r("Mn_b"), up=False)]
    drain_tracks.append(snap(drain_tracks[0] - track, up=False))
    # B's gates and A's drains take the near track, so each device has one near via and one far
    lanes = {"GB": gate_tracks[0], "GA": gate_tracks[1], "DA": drain_tracks[0], "DB": drain_tracks[1]}

    # buses of a pair span the same x
    reach = snap(stub / 2 + r("Vn_c1"))
    left = snap(min(px for px, _ in units_at) - reach, up=False)
    right = snap(max(px for px, _ in units_at) + reach)
    buses = {net: (left, snap(at - bus / 2, up=False), right, snap(at + bus / 2)) for net, at in lanes.items()}
    for box in buses.values():
        cv.box("Metal3.drawing", *box)

    # stubs all reach the far track, so A's and B's are the same length
    cap1 = via1 / 2 + r("V1_c1")
    cap2 = via2 / 2 + r("Vn_c1")
    stubs: dict[str, list[Box]] = {net: [] for net in lanes}
    for px, device in units_at:
        gate = (snap(px - stub / 2, up=False), snap(gate_y - cap1, up=False), snap(px + stub / 2),
                snap(gate_tracks[1] + cap2))
        drain = (gate[0], snap(drain_tracks[1] - cap2, up=False), gate[2], snap(found.via_y + cap1))
        for net, box in ((f"G{device}", gate), (f"D{device}", drain)):
            cv.box("Metal2.drawing", *box)
            cv.cut("Via2", px, lanes[net])
            stubs[net].append(box)

    gates = list(zip(found.gate_x, found.gates))
    top = max(buses["GA"][3], stubs["GA"][0][3])
    bottom = min(buses["DB"][1], stubs["DB"][0][1])
    return PairShape(found, buses, stubs, gates, (min(found.source[0], left), bottom,
                                                  max(found.source[2], right), top))


def channels(cv: Canvas, shape: PairShape) -> list[tuple[float, str]]:
    """(x, net) of every channel drawn on the canvas: GatPoly over Activ, each named by the gate it
    sits under. A channel under no known gate raises."""
    drawn = (cv.region("GatPoly.drawing") & cv.region("Activ.drawing")).merged()
    nets = {round(gx / kit.DBU_UM): net for gx, net in shape.gates}
    found = []
    for polygon in drawn.each():
        centre = polygon.bbox().center().x
        if centre not in nets:
            raise ValueError(f"channel at x = {centre * kit.DBU_UM:.3f} um is under no gate of the pair")
        found.append((centre * kit.DBU_UM, nets[centre]))
    return sorted(found)


def centroids(channels: list[tuple[float, str]]) -> dict[str, float]:
    """{net: mean x} of the channels."""
    positions: dict[str, list[float]] = {}
    for x, net in channels:
        positions.setdefault(net, []).append(x)
    return {net: sum(xs) / len(xs) for net, xs in positions.items()}


def centroid_offset(channels: list[tuple[float, str]], a: str = "GA", b: str = "GB") -> float:
    """|x_A - x_B| of the two devices' centroids; both must have channels."""
    found = centroids(channels)
    missing = [net for net in (a, b) if net not in found]
    if missing:
        raise ValueError(f"no channel of {' '.join(missing)}, so there is no centroid to compare")
    return abs(found[a] - found[b])

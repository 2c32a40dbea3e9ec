"""A cell drawn from a device table: every device on one line in table order, its nets on Metal4
tracks above, each terminal reaching its track on Metal3 at an x of its own.

NMOS stand on the VSS rail along the bottom edge and PMOS hang from the VDD rail along the top, so
a line can mix both. In each device the supply places run to their rail, the other places join on a
Metal1 row past the channel, and the gates meet on poly beyond that row. Devices of one kind and
width that follow each other share diffusion where the table allows: an inner node used by no one
else goes uncontacted, and a common place is contacted once.
"""

from __future__ import annotations

import itertools
from collections import Counter
from dataclasses import dataclass, field

from wolcellkit import kit
from wolcellkit.layout.bitcell import stand_up
from wolcellkit.layout.draw import Canvas, abutment, even, r, snap
from wolcellkit.layout.mos import contact_diffusion
from wolcellkit.layout.rings import well_tap
from wolcellkit.periphery import Cell, bulk_of
from wolcellkit.primitives import KINDS, at_least, centred, on_grid, whole

TAP = {"nmos": "ptap", "pmos": "ntap"}


def pitch() -> float:
    """Centre to centre of two Metal3 connectors, or of two Metal4 tracks."""
    return snap(r("Mn_a") + r("Mn_b"))


def row_width() -> float:
    """A Metal1 row that holds a Via1."""
    return snap(max(r("M1_a"), r("V1_a") + 2 * r("V1_c")))


def via_end() -> float:
    """A via's centre to the end of the wire that holds it, on any metal."""
    return snap(max(r("V1_a"), r("Vn_a")) / 2 + max(r("V1_c1"), r("Vn_c1")))


def least_length() -> float:
    """The shortest wire of Metal2 to Metal4 at the least width."""
    return snap(max(r("Mn_d") / r("Mn_a"), 2 * via_end()))


def gate_piece() -> tuple[float, float]:
    """Width and height of the Metal1 on a gate contact, which also holds a Via1."""
    width = snap(max(r("Cnt_a") + 2 * r("M1_c1"), r("V1_a") + 2 * r("V1_c")))
    height = max(snap(r("V1_a") + 2 * r("V1_c1")), snap(r("M1_d") / width))
    return width, height


def piece_height(length: float) -> float:
    """A gate's Metal1 as long as its fingers need: as thin as a row where that gives the area, since
    a thick one beside a row over a long run falls under the wide-line rule."""
    return min(gate_piece()[1], max(row_width(), even(r("M1_d") / length)))


def poly_pad(l: float) -> float:
    return max(l, snap(r("Cnt_a") + 2 * r("Cnt_d")))


def track_margin() -> float:
    """The edge to the centre of the outermost track, whose connectors' vias end half of Mn.b inside."""
    return snap(r("Mn_b") / 2 + via_end())


def turn_pitch() -> float:
    """Centre to centre of two turns down to the exits, whose vias take their end caps across."""
    return snap(via_end() + r("Mn_b") + r("Mn_a") / 2)


def rail_half() -> float:
    return snap(r("M1_a") / 2)


# the table


def check(cell: Cell) -> Counter:
    """How many device terminals each net has; a table that cannot be drawn raises ValueError."""
    owner = cell.name
    if len(set(cell.ports)) != len(cell.ports):
        raise ValueError(f"{owner}: a port is listed twice in {' '.join(cell.ports)}")
    uses: Counter = Counter()
    names = set()
    for device in cell.devices:
        what = f"{owner}: {device.name}"
        if device.name in names:
            raise ValueError(f"{what} is listed twice")
        names.add(device.name)
        if device.kind not in KINDS:
            raise ValueError(f"{what} is of unknown kind {device.kind!r}; known: {' '.join(KINDS)}")
        for name, rule in (("w", "Act_a"), ("l", "Gat_a")):
            on_grid(what, name, getattr(device, name))
            at_least(what, name, getattr(device, name), rule)
        centred(what, "l", device.l)
        whole(what, "fingers", device.fingers, 1)
        supply = bulk_of(device.kind)
        other = bulk_of("nmos" if device.kind == "pmos" else "pmos")
        if supply not in cell.ports:
            raise ValueError(f"{what} needs {supply} for its bulk, and {supply} is no port")
        if device.gate in (supply, other):
            raise ValueError(f"{what} has its gate on {device.gate}; a supply is drawn on the rails only")
        if other in (device.drain, device.source):
            raise ValueError(f"{what} is a {device.kind} on {other}, which its rail cannot reach")
        if device.drain == device.source:
            raise ValueError(f"{what} has its drain and source both on {device.drain}")
        for net in (device.drain, device.gate, device.source):
            uses[net] += 1
    for net, count in uses.items():
        if count < 2 and net not in cell.ports:
            raise ValueError(f"{owner}: net {net} is on one terminal and is no port")
    for port in cell.ports:
        if port not in uses and port not in (bulk_of(device.kind) for device in cell.devices):
            raise ValueError(f"{owner}: port {port} is on no device")
    return uses


# stacks: devices on one diffusion


@dataclass
class Stack:
    kind: str
    w: float
    l: float
    places: list  # net of each place, None where two devices in series meet uncontacted
    gates: list[str]
    fingers: list[int] = field(default_factory=list)  # of each device, in order

    @property
    def supply(self) -> str:
        return bulk_of(self.kind)


def oriented(device, first: str) -> list[str]:
    other = device.source if first == device.drain else device.drain
    return [first if k % 2 == 0 else other for k in range(device.fingers + 1)]


def stacks(cell: Cell, uses: Counter) -> list[Stack]:
    found: list[Stack] = []
    for device in cell.devices:
        merged = False
        if found and (found[-1].kind, found[-1].w, found[-1].l) == (device.kind, device.w, device.l):
            for tried in joined(found[-1], device, uses, cell.ports):
                try:
                    layout_x(tried)
                except ValueError:
                    continue
                found[-1], merged = tried, True
                break
        if not merged:
            first = device.source if device.source == bulk_of(device.kind) else device.drain
            found.append(Stack(device.kind, device.w, device.l, oriented(device, first),
                               [device.gate] * device.fingers, [device.fingers]))
    return found


def joined(stack: Stack, device, uses: Counter, ports) -> list[Stack]:
    """The ways device can join the end of stack: in series through a node used by these two only,
    or sharing a contacted place. A stack of one device may be turned round first."""
    ways = []
    bases = [stack]
    if len(stack.fingers) == 1:
        bases.append(Stack(stack.kind, stack.w, stack.l, stack.places[::-1], stack.gates[::-1], stack.fingers))
    for base in bases:
        end = base.places[-1]
        if end not in (device.drain, device.source):
            continue
        places = oriented(device, end)
        series = (uses[end] == 2 and end not in ports and device.fingers == 1 and base.fingers[-1] == 1)
        shared = base.places[:-1] + ([None] if series else [end]) + places[1:]
        ways.append(Stack(base.kind, base.w, base.l, shared, base.gates + [device.gate] * device.fingers,
                          base.fingers + [device.fingers]))
    return ways


# a stack's geometry along x, the first place at 0


@dataclass
class Segment:
    net: str
    side: str  # 'outer' or 'inner'
    low: float  # x of its first and last place
    high: float
    column: float = 0.0
    x0: float = 0.0  # its Metal1
    x1: float = 0.0


@dataclass
class Group:
    net: str
    xs: list[float]  # its fingers
    column: float


@dataclass
class Plan:
    place_x: list[float]
    gate_x: list[float]
    segments: list[Segment]
    groups: list[Group]
    outer_net: str  # the supply, or the net of the outer row

    def columns(self) -> list[float]:
        return [s.column for s in self.segments] + [g.column for g in self.groups]


def layout_x(stack: Stack) -> Plan:
    hole, cnt, l = contact_diffusion(), r("Cnt_a"), stack.l
    gap = max(r("Cnt_f"), r("Gat_d") + r("Cnt_c"))
    to_gate = snap(l / 2 + gap + cnt / 2)
    pad, (piece, _) = poly_pad(l), gate_piece()
    apart = snap(max(l + r("Gat_b"), pad + r("Gat_b"), piece + r("M1_b"), pitch()))

    place_x, gate_x = [0.0], [to_gate]
    for k in range(1, len(stack.gates)):
        if stack.places[k] is not None:
            place_x.append(snap(gate_x[-1] + to_gate))
            gate_x.append(snap(place_x[-1] + to_gate))
        else:
            step = snap(l + r("Gat_b")) if stack.gates[k] == stack.gates[k - 1] else apart
            place_x.append(snap(gate_x[-1] + step / 2))
            gate_x.append(snap(gate_x[-1] + step))
    place_x.append(snap(gate_x[-1] + to_gate))

    # gate groups, one poly bar each
    groups: list[Group] = []
    for gx, net in zip(gate_x, stack.gates):
        if groups and groups[-1].net == net:
            groups[-1].xs.append(gx)
        else:
            groups.append(Group(net, [gx], 0.0))
    for group in groups:
        group.column = snap((group.xs[0] + group.xs[-1]) / 2)

    # the supply outside, the rest inside
    nets = [net for net in stack.places if net is not None]
    outer = stack.supply if stack.supply in nets else nets[0]
    segments: list[Segment] = []
    for side in ("outer", "inner"):
        found: dict[str, list[float]] = {}
        for px, net in zip(place_x, stack.places):
            if net is not None and (net == outer) == (side == "outer"):
                found.setdefault(net, []).append(px)
        runs = sorted((min(xs), max(xs), net) for net, xs in found.items())
        for (_, high, _), (low, _, net) in zip(runs, runs[1:]):
            if low <= high:
                raise ValueError(f"{net} interleaves with another net on the {side} row")
        if side == "outer" and outer == stack.supply:
            continue
        segments += [Segment(net, side, low, high) for low, high, net in runs]

    # a column for each row segment
    step, grid = pitch(), kit.grid_um()
    taken = [g.column for g in groups]
    for side in ("outer", "inner"):
        row = [s for s in segments if s.side == side]
        for k, segment in enumerate(row):
            middle = (segment.low + segment.high) / 2
            spots = [snap(segment.low + i * grid) for i in range(round((segment.high - segment.low) / grid) + 1)]
            spots = [x for x in spots if all(abs(x - c) >= step - 1e-9 for c in taken)]
            if spots:
                segment.column = min(spots, key=lambda x: abs(x - middle))
            else:
                ends = []
                if k == 0:
                    ends.append(snap(min(taken + [segment.low]) - step))
                if k == len(row) - 1:
                    ends.append(snap(max(taken + [segment.high]) + step))
                if not ends:
                    raise ValueError(f"{segment.net} finds no column in the middle of its row")
                segment.column = min(ends, key=lambda x: abs(x - middle))
            taken.append(segment.column)

    # row metal out to the columns
    least = snap(r("M1_d") / row_width())
    for side in ("outer", "inner"):
        row = sorted((s for s in segments if s.side == side), key=lambda s: s.low)
        for segment in row:
            x0 = min(segment.low - cnt / 2, segment.column - via_end())
            x1 = max(segment.high + cnt / 2, segment.column + via_end())
            if x1 - x0 < least:
                x0, x1 = (x0 + x1 - least) / 2, (x0 + x1 + least) / 2
            segment.x0, segment.x1 = snap(x0, up=False), snap(x1)
        for a, b in zip(row, row[1:]):
            if b.x0 - a.x1 < r("M1_b") - 1e-9:
                raise ValueError(f"{a.net} and {b.net} meet on the {side} row")
    return Plan(place_x, gate_x, segments, groups, outer)


# the line: stacks and ties placed left to right


@dataclass
class Element:
    kind: str  # nmos, pmos, ptap, ntap
    stack: Stack | None
    plan: Plan | None
    spans: dict[str, tuple[float, float]]  # class of shape: x extent, local
    columns: list[float]
    island: int = -1  # n-well island
    implant: int = -1  # pSD run of the PMOS
    x: float = 0.0  # offset of local 0

    def extent(self, name: str) -> tuple[float, float] | None:
        span = self.spans.get(name)
        return None if span is None else (self.x + span[0], self.x + span[1])


def rules() -> list[tuple[str, str, float]]:
    return [
        ("activ", "activ", r("Act_b")),
        ("nwell", "nplus", r("NW_d")),
        ("nwell", "ptap", r("NW_f")),
        ("nwell", "nwell", r("NW_b")),
        ("psd", "nplus", r("pSD_d")),
        ("psd", "ngate", r("pSD_j")),
        ("psd", "ntap", max(r("pSD_d1"), r("Cnt_g1") - r("Cnt_c"))),
        ("psd", "psd", r("pSD_b")),
        ("poly", "poly", r("Gat_b")),
        ("poly", "activ", r("Gat_d")),
        ("m1", "m1", r("M1_b")),
    ]


def implant_grow() -> float:
    return max(r("pSD_c"), r("pSD_i"))


def stack_element(stack: Stack) -> Element:
    plan = layout_x(stack)
    hole, cnt, l = contact_diffusion(), r("Cnt_a"), stack.l
    active = (snap(plan.place_x[0] - hole / 2, up=False), snap(plan.place_x[-1] + hole / 2))
    pad = poly_pad(l)
    piece, _ = gate_piece()
    spans = {"activ": active,
             "poly": (snap(plan.gate_x[0] - pad / 2, up=False), snap(plan.gate_x[-1] + pad / 2))}
    m1 = [(px - cnt / 2, px + cnt / 2) for px, net in zip(plan.place_x, stack.places) if net is not None]
    m1 += [(s.x0, s.x1) for s in plan.segments]
    m1 += [(g.xs[0] - piece / 2, g.xs[-1] + piece / 2) for g in plan.groups]
    spans["m1"] = (snap(min(a for a, _ in m1), up=False), snap(max(b for _, b in m1)))
    if stack.kind == "nmos":
        spans["nplus"] = active
        spans["ngate"] = (plan.gate_x[0] - l / 2, plan.gate_x[-1] + l / 2)
    else:
        spans["psd"] = (snap(active[0] - implant_grow(), up=False), snap(active[1] + implant_grow()))
        spans["nwell"] = (snap(active[0] - r("NW_c"), up=False), snap(active[1] + r("NW_c")))
    return Element(stack.kind, stack, plan, spans, plan.columns())


def tap_element(kind: str) -> Element:
    shape = well_tap(Canvas("size"), kind)
    x0, _, x1, _ = shape.metal
    spans = {"activ": (x0, x1), "m1": (x0, x1), kind: (x0, x1)}
    spans["psd" if kind == "ptap" else "nwell"] = (shape.bbox[0], shape.bbox[2])
    return Element(kind, None, None, spans, [])


def margins(extra: dict[str, float] | None = None) -> dict[str, float]:
    """How far each class of shape keeps from the cell's ends: half its own spacing, or what extra
    asks for."""
    found = {a: s / 2 for a, b, s in rules() if a == b}
    found.update({"nplus": r("NW_d") / 2, "ptap": r("Act_b") / 2, "ntap": r("Act_b") / 2, "ngate": 0.0})
    for name, value in (extra or {}).items():
        found[name] = max(found[name], value)
    return {name: snap(value) for name, value in found.items()}


def facing(reach: dict[str, float]) -> dict[str, float]:
    """The clearance of each class of shape from an end where a neighbour's layers reach this far
    past the edge (negative: they stop inside their own box). A layer missing from reach is absent."""
    pairs = (
        ("activ", "Activ", r("Act_b")),
        ("nplus", "NWell", r("NW_d")),
        ("nplus", "pSD", r("pSD_d")),
        ("ptap", "NWell", r("NW_f")),
        ("nwell", "Activ", r("NW_d")),
        ("nwell", "NWell", r("NW_b")),
        ("psd", "Activ", r("pSD_d")),
        ("psd", "pSD", r("pSD_b")),
        ("poly", "GatPoly", r("Gat_b")),
        ("poly", "Activ", r("Gat_d")),
        ("m1", "Metal1", r("M1_b")),
    )
    found: dict[str, float] = {}
    for name, layer, space in pairs:
        if layer in reach:
            found[name] = snap(max(found.get(name, 0.0), reach[layer] + space))
    return found


@dataclass(frozen=True)
class Spacing:
    """The rules that place() applies, read from the kit once for a whole line."""

    rules: tuple
    ends: dict
    column: float  # centre to centre of two columns
    first_column: float  # the left end to the first column

    @classmethod
    def read(cls, left: dict[str, float] | None = None) -> "Spacing":
        return cls(tuple(rules()), margins(left), pitch(), snap(pitch() / 2 + r("Mn_b") / 2))


def place(elements: list[Element], new: Element, spacing: Spacing) -> None:
    """new as far left as the rules let it stand beside every element already placed."""
    least = max((e.x for e in elements), default=0.0)
    for name, low in spacing.ends.items():
        span = new.spans.get(name)
        if span is not None:
            least = max(least, low - span[0])
    if new.columns:
        least = max(least, spacing.first_column - min(new.columns))
    for old in elements:
        for a, b, space in spacing.rules:
            for first, second in ((a, b), (b, a)):
                left, right = old.extent(first), new.spans.get(second)
                if left is None or right is None:
                    continue
                if a in ("psd", "nwell") and a == b and same_group(old, new, a):
                    continue
                least = max(least, left[1] + space - right[0])
        if old.columns and new.columns:
            least = max(least, old.x + max(old.columns) + spacing.column - min(new.columns))
    new.x = snap(least)
    elements.append(new)


def same_group(a: Element, b: Element, layer: str) -> bool:
    if layer == "nwell":
        return a.island >= 0 and a.island == b.island
    return a.implant >= 0 and a.implant == b.implant


def line(found: list[Stack], reach: dict[str, float], left: dict[str, float] | None = None) -> list[Element]:
    """The stacks in order, with a substrate tie before the first NMOS and wherever the next would
    stand beyond reach of the last, and an n-well tie at the start of each well and on the same terms."""
    spacing = Spacing.read(left)
    elements: list[Element] = []
    last = {"ptap": None, "ntap": None}
    island = implant = -1
    for stack in found:
        element = stack_element(stack)
        if stack.kind == "pmos":
            if not elements or elements[-1].kind not in ("pmos", "ntap"):
                island += 1
                last["ntap"] = None
            element.island = island
        tie = TAP[stack.kind]
        probe = Element(element.kind, stack, element.plan, element.spans, element.columns, element.island)
        place(list(elements), probe, spacing)
        far = probe.x + probe.spans["activ"][1]
        if last[tie] is None or far - last[tie] > reach[tie]:
            tap = tap_element(tie)
            tap.island = island if tie == "ntap" else -1
            place(elements, tap, spacing)
            last[tie] = tap.x + sum(tap.spans["activ"]) / 2
        if stack.kind == "pmos":
            if elements[-1].kind != "pmos":
                implant += 1
            element.implant = implant
        place(elements, element, spacing)
    return elements


# across the line: rows of each kind, measured from its own rail


@dataclass
class Rows:
    outer: float  # centres of the Metal1 rows
    inner: float
    gate: float
    low: dict[int, float]  # active edge of each stack, by index in the line


def base_rows(elements: list[Element], kind: str) -> tuple[float, float, dict[int, float], bool]:
    """The outer row, the least inner row and each stack's active edge."""
    half, width, space = rail_half(), row_width(), r("M1_b")
    lift = r("Cnt_c") - r("M1_c1")  # a contact column stops this far inside the active
    outer = snap(half + space + width / 2)
    # the fingers' end caps keep half of Gat.b from the rail's edge, which a mirrored neighbour shares
    low_supply = snap(max(half + space - lift, r("Gat_b") / 2 + r("Gat_c")))
    low_outer = snap(outer + width / 2 + space - lift)
    low, top, needs_outer = {}, 0.0, False
    for index, element in enumerate(elements):
        if element.kind != kind:
            continue
        plan = element.plan
        if plan.outer_net == element.stack.supply:
            low[index] = low_supply
        else:
            low[index] = low_outer
            needs_outer = True
        top = max(top, low[index] + max(element.stack.w, contact_diffusion()))
    inner = snap(top - lift + space + width / 2)
    return outer, inner, low, needs_outer


def gate_above(inner: float) -> float:
    _, height = gate_piece()
    return snap(inner + row_width() / 2 + r("M1_b") + height / 2)


# the drawing


@dataclass
class Frame:
    """What a cell's pitch fixes: its height across the line (None: as the tracks need), Metal2
    lines along the whole line at (y0, y1), and Metal3 exits at (y0, y1) to the right end."""

    height: float | None = None
    lines: dict[str, tuple[float, float]] = field(default_factory=dict)
    exits: dict[str, tuple[float, float]] = field(default_factory=dict)
    lying: bool = False
    # least distance of each class of shape from the left and right ends, where a neighbour's
    # shapes reach past the edge (see facing()), and how far short of them the rails stop
    ends: tuple[dict, dict] = ({}, {})
    rails_short: tuple[float, float] = (0.0, 0.0)


class Strip:
    def __init__(self, cell: Cell, frame: Frame):
        self.cell, self.frame = cell, frame
        self.uses = check(cell)
        for net in list(frame.lines) + list(frame.exits):
            if net not in cell.ports:
                raise ValueError(f"{cell.name}: {net} has a fixed wire and is no port")
        self.kinds = [kind for kind in KINDS if any(d.kind == kind for d in cell.devices)]
        self.rails = [net for net in ("VSS", "VDD") if net in cell.ports]
        # a tie's reach along the line loses the cell's height
        across = frame.height if frame.height is not None else min(r("LU_a"), r("LU_b")) / 2
        reach = {"ptap": snap(r("LU_b") - across, up=False), "ntap": snap(r("LU_a") - across, up=False)}
        self.elements = line(stacks(cell, self.uses), reach, frame.ends[0])
        self.pads: dict = {}

    # vertical layout

    def global_y(self, kind: str, y: float) -> float:
        return y if kind in ("nmos", "ptap") else snap(self.height - y)

    def far_margin(self, kind: str) -> float:
        other = "VDD" if kind == "nmos" else "VSS"
        return rail_half() + r("M1_b") if other in self.rails else snap(r("M1_b") / 2)

    def pad(self, y: float) -> tuple[float, float] | None:
        """The Metal2 under a Via1 and Via2 stacked at y: least_length() long, clear of the lines
        and inside the cell."""
        key = (y, self.height)
        if key not in self.pads:
            self.pads[key] = self.find_pad(y)
        return self.pads[key]

    def find_pad(self, y: float) -> tuple[float, float] | None:
        # in grid steps, since snap() reads the kit at every call
        grid = kit.grid_um()

        def steps(value: float) -> int:
            return round(value / grid)

        length, end, space = steps(least_length()), steps(via_end()), steps(r("Mn_b"))
        bottom, top = steps(snap(r("Mn_b") / 2)), steps(snap(self.height - r("Mn_b") / 2))
        at = steps(y)
        lines = [(steps(a), steps(b)) for a, b in self.frame.lines.values()]
        best = None
        for lo in range(at + end - length, at - end + 1):
            hi = lo + length
            if lo < bottom or hi > top:
                continue
            if any(hi > a - space and lo < b + space for a, b in lines):
                continue
            if best is None or abs(2 * lo + length - 2 * at) < abs(2 * best + length - 2 * at):
                best = lo
        return None if best is None else (round(best * grid, 6), round((best + length) * grid, 6))

    def rows(self) -> None:
        self.layout: dict[str, Rows] = {}
        for kind in self.kinds:
            outer, inner, low, needs_outer = base_rows(self.elements, kind)
            if self.frame.height is None:
                self.layout[kind] = Rows(outer, inner, gate_above(inner), low)
                continue
            _, height = gate_piece()
            ceiling = snap(self.height - self.far_margin(kind) - height / 2, up=False)
            if needs_outer and self.pad(self.global_y(kind, outer)) is None:
                raise ValueError(f"{self.cell.name}: the {kind} outer row at {outer} um finds no room for a via")
            grid = kit.grid_um()
            found = None
            for i in range(round((ceiling - inner) / grid) + 1):
                y_in = snap(inner + i * grid)
                if self.pad(self.global_y(kind, y_in)) is None:
                    continue
                for j in range(round((ceiling - gate_above(y_in)) / grid) + 1):
                    y_g = snap(gate_above(y_in) + j * grid)
                    if self.pad(self.global_y(kind, y_g)) is not None:
                        found = (y_in, y_g)
                        break
                if found:
                    break
            if found is None:
                raise ValueError(f"{self.cell.name}: the {kind} rows do not fit in {self.height} um "
                                 f"clear of {' '.join(self.frame.lines) or 'the rails'}")
            self.layout[kind] = Rows(outer, found[0], found[1], low)

    def device_height(self) -> float:
        _, height = gate_piece()
        return snap(max(self.layout[kind].gate + height / 2 + self.far_margin(kind) for kind in self.kinds))

    # terminals and tracks

    def terminals(self) -> dict[str, list[tuple[float, float]]]:
        """Every connector: net to (x, y of its row)."""
        found: dict[str, list[tuple[float, float]]] = {}
        for index, element in enumerate(self.elements):
            if element.plan is None:
                continue
            rows = self.layout[element.kind]
            for segment in element.plan.segments:
                y = rows.outer if segment.side == "outer" else rows.inner
                found.setdefault(segment.net, []).append((snap(element.x + segment.column),
                                                          self.global_y(element.kind, y)))
            for group in element.plan.groups:
                found.setdefault(group.net, []).append((snap(element.x + group.column),
                                                        self.global_y(element.kind, rows.gate)))
        return found

    def tracks(self, terminals, right: float) -> tuple[dict[str, int], dict[str, tuple[float, float]], int]:
        """Left-edge assignment of the nets to tracks; nets whose spans do not meet share one."""
        end, least, space = via_end(), least_length(), r("Mn_b")
        spans = {}
        for net, points in terminals.items():
            if net in self.frame.lines:
                continue
            xs = [x for x, _ in points]
            x0, x1 = snap(min(xs) - end, up=False), snap(max(xs) + end)
            if net in self.frame.exits:
                x1 = max(x1, right)
            if x1 - x0 < least:
                x1 = snap(x0 + least)
            spans[net] = (x0, x1)
        for port in self.cell.ports:
            if port not in spans and port not in self.rails and port not in self.frame.lines:
                raise ValueError(f"{self.cell.name}: port {port} reaches no track")

        fixed = self.frame.height is not None
        count = int((self.frame.height - 2 * track_margin() + 1e-9) // pitch()) + 1 if fixed else 0
        taken: list[list[tuple[float, float]]] = [[] for _ in range(count)]

        def free(x0: float, x1: float, above: int = -1) -> list[int]:
            return [k for k in range(above + 1, len(taken))
                    if all(x1 + space <= a + 1e-9 or b + space <= x0 + 1e-9 for a, b in taken[k])]

        def pick(net: str, x0: float, x1: float, above: int = -1) -> int:
            found = free(x0, x1, above)
            if not found:
                if fixed:
                    raise ValueError(f"{self.cell.name}: {len(taken)} tracks fit in {self.frame.height} um "
                                     f"and {net} finds none free")
                taken.append([])
                found = [len(taken) - 1]
            want = self.wanted(net, terminals.get(net, []))
            if fixed and want is not None:
                return min(found, key=lambda k: (abs(self.track_y(k, len(taken)) - want), k))
            return found[0]

        # exits first, bottom to top, each on a track above the last one's, so that no two of them
        # cross on their way to the right end
        slot: dict[str, int] = {}
        below = -1
        for net in sorted((n for n in spans if n in self.frame.exits), key=lambda n: sum(self.frame.exits[n])):
            below = slot[net] = pick(net, *spans[net], above=below)
            taken[below].append(spans[net])
        for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
            if net in slot:
                continue
            slot[net] = pick(net, x0, x1)
            taken[slot[net]].append((x0, x1))
        return slot, spans, len(taken)

    def wanted(self, net: str, points) -> float | None:
        if net in self.frame.exits:
            a, b = self.frame.exits[net]
            return (a + b) / 2
        return sum(y for _, y in points) / len(points) if points else None

    def track_y(self, k: int, count: int) -> float:
        step = self.track_pitch()
        first = snap((self.height - (count - 1) * step) / 2, up=False)
        return snap(first + k * step)

    def track_pitch(self) -> float:
        # a cell of free height spreads its tracks a track apart, because long tracks at the least
        # space couple tens of fF between neighbours (a tap of the control's chain onto RUN's lines)
        return pitch() if self.frame.height is not None else snap(2 * pitch())

    # the whole cell

    def draw(self) -> Canvas:
        cell, frame = self.cell, self.frame
        self.height = frame.height if frame.height is not None else 0.0
        self.rows()
        terminals = self.terminals()
        last_column = max(x for points in terminals.values() for x, _ in points)
        turn_x = [snap(last_column + (k + 1) * turn_pitch()) for k in range(len(frame.exits))]
        right = turn_x[-1] + via_end() if turn_x else 0.0
        slot, spans, count = self.tracks(terminals, right)
        if frame.height is None:
            # the rows stand on their own rails, so only the PMOS rows move with the height
            self.height = snap(max(self.device_height(), 2 * track_margin() + (count - 1) * self.track_pitch()))
            terminals = self.terminals()
        height = self.height

        cv = Canvas(cell.name)
        for element in self.elements:
            if element.plan is None:
                self.draw_tap(cv, element)
            else:
                self.draw_stack(cv, element)
        self.draw_wells(cv)

        # connectors, tracks and lines
        track_y = {net: self.track_y(k, count) for net, k in slot.items()}
        half = snap(r("Mn_a") / 2)
        for net, points in terminals.items():
            target = track_y.get(net)
            if target is None:
                a, b = frame.lines[net]
                target = snap((a + b) / 2)
            for x, y in points:
                self.connector(cv, x, y, target, net in frame.lines)
        for net, (x0, x1) in spans.items():
            cv.box("Metal4.drawing", x0, track_y[net] - half, x1, track_y[net] + half)

        # exits to the right end
        order = self.exit_order(track_y)
        edge = self.right_edge(cv, turn_x)
        for (net, (y0, y1)), x in zip(order, turn_x):
            # the Via3 takes its end caps across the turn, to keep the turn short
            y, cap = track_y[net], via_end()
            via3(cv, x, y)
            cv.box("Metal3.drawing", x - cap, y - half, x + cap, y + half)
            cv.box("Metal3.drawing", x - half, min(y, y0), x + half, max(y, y1))
            cv.box("Metal3.drawing", x - half, y0, edge, y1)
            cv.label("Metal3", net, x - half, y0, edge, y1)

        for net, (y0, y1) in frame.lines.items():
            cv.box("Metal2.drawing", 0.0, y0, edge, y1)
            cv.label("Metal2", net, 0.0, y0, edge, y1)
        for net, (x0, x1) in spans.items():
            if net in cell.ports and net not in frame.exits:
                cv.label("Metal4", net, x0, track_y[net] - half, x1, track_y[net] + half)

        # rails
        rail = rail_half()
        x0, x1 = frame.rails_short[0], snap(edge - frame.rails_short[1])
        for net in self.rails:
            y = 0.0 if net == "VSS" else height
            cv.box("Metal1.drawing", x0, y - rail, x1, y + rail)
            cv.label("Metal1", net, x0, y - rail, x1, y + rail)

        abutment(cv, (0.0, 0.0, edge, height))
        if frame.lying:
            stand_up(cv, height)
        return cv

    def right_edge(self, cv: Canvas, turn_x: list[float]) -> float:
        """The right end: every shape half its spacing inside, the exits' turns included."""
        edge = 0.0
        ends = margins(self.frame.ends[1])
        for element in self.elements:
            for name, low in ends.items():
                span = element.extent(name)
                if span is not None:
                    edge = max(edge, span[1] + low)
            for column in element.columns:
                edge = max(edge, element.x + column + pitch() / 2)
        if turn_x:
            edge = max(edge, turn_x[-1] + turn_pitch(), turn_x[-1] - r("Mn_a") / 2 + least_length())
        for layer in ("Metal2.drawing", "Metal3.drawing", "Metal4.drawing"):
            shapes = cv.region(layer)
            if not shapes.is_empty():
                edge = max(edge, shapes.bbox().right * kit.DBU_UM + r("Mn_b") / 2)
        return snap(edge)

    def exit_order(self, track_y: dict[str, float]) -> list[tuple[str, tuple[float, float]]]:
        """The exits left to right, so that no exit passes a later turn closer than Mn.b."""
        exits = list(self.frame.exits.items())
        half, space = snap(r("Mn_a") / 2), r("Mn_b")
        for order in itertools.permutations(exits):
            ok = True
            for i, (_, (y0, y1)) in enumerate(order):
                for net, (b0, b1) in order[i + 1:]:
                    low = min(track_y[net] - half, b0)
                    high = max(track_y[net] + half, b1)
                    if y1 + space > low + 1e-9 and y0 - space < high - 1e-9:
                        ok = False
            if ok:
                return list(order)
        raise ValueError(f"{self.cell.name}: no order of the exits {' '.join(self.frame.exits)} keeps their turns apart")

    # pieces

    def connector(self, cv: Canvas, x: float, y: float, target: float, onto_metal2: bool) -> None:
        """Via1 and Via2 on a Metal2 pad at the row, Metal3 up or down to the track, and a Via3 onto
        it (or a Via2 onto a Metal2 line)."""
        half, end = snap(r("Mn_a") / 2), via_end()
        window = self.pad(y)
        if window is None:
            raise ValueError(f"{self.cell.name}: no room for a via at x = {x}, y = {y}")
        cv.box("Metal2.drawing", x - half, window[0], x + half, window[1])
        cv.cut("Via1", x, y)
        cv.cut("Via2", x, y)
        low, high = snap(min(y, target) - end, up=False), snap(max(y, target) + end)
        if high - low < least_length():
            # lengthen into the cell, never inside either via's end cap
            low = min(low, max(snap(r("Mn_b") / 2), snap(high - least_length(), up=False)))
            high = max(high, snap(low + least_length()))
        cv.box("Metal3.drawing", x - half, low, x + half, high)
        if onto_metal2:
            cv.cut("Via2", x, target)
        else:
            via3(cv, x, target)

    def box(self, cv: Canvas, kind: str, layer: str, x0: float, y0: float, x1: float, y1: float) -> None:
        cv.box(layer, x0, self.global_y(kind, y0), x1, self.global_y(kind, y1))

    def draw_stack(self, cv: Canvas, element: Element) -> None:
        stack, plan = element.stack, element.plan
        kind, w, l, x = stack.kind, stack.w, stack.l, element.x
        rows = self.layout[kind]
        index = self.elements.index(element)
        low = rows.low[index]
        hole, cnt, end = contact_diffusion(), r("Cnt_a"), r("M1_c1")
        tall = max(w, hole)
        width = row_width()

        def put(layer, x0, y0, x1, y1):
            self.box(cv, kind, layer, snap(x + x0), y0, snap(x + x1), y1)

        # diffusion, widened at the contacts
        a0, a1 = element.spans["activ"]
        put("Activ.drawing", a0, low, a1, snap(low + w))
        for px, net in zip(plan.place_x, stack.places):
            if net is not None:
                put("Activ.drawing", px - hole / 2, low, px + hole / 2, snap(low + tall))

        # contacts and their columns
        count = max(1, int((tall - 2 * r("Cnt_c") + r("Cnt_b")) // (cnt + r("Cnt_b")) + 1e-9))
        span = count * cnt + (count - 1) * r("Cnt_b")
        first = snap(low + tall / 2 - span / 2 + cnt / 2)
        ys = [snap(first + k * (cnt + r("Cnt_b"))) for k in range(count)]
        bottom, top = snap(ys[0] - cnt / 2 - end), snap(ys[-1] + cnt / 2 + end)
        for px, net in zip(plan.place_x, stack.places):
            if net is None:
                continue
            for y in ys:
                gx, gy = snap(x + px), self.global_y(kind, y)
                cv.cut("Cont", gx, gy)
            if net == plan.outer_net:
                reach = 0.0 if net == stack.supply else rows.outer
                put("Metal1.drawing", px - cnt / 2, reach, px + cnt / 2, top)
            else:
                put("Metal1.drawing", px - cnt / 2, bottom, px + cnt / 2, rows.inner)

        # rows
        for segment in plan.segments:
            y = rows.outer if segment.side == "outer" else rows.inner
            put("Metal1.drawing", segment.x0, snap(y - width / 2), segment.x1, snap(y + width / 2))

        # fingers and gate contacts
        pad = poly_pad(l)
        piece, height = gate_piece()
        for gx in plan.gate_x:
            put("GatPoly.drawing", gx - l / 2, snap(low - r("Gat_c")), gx + l / 2, rows.gate)
        for group in plan.groups:
            put("GatPoly.drawing", group.xs[0] - pad / 2, snap(rows.gate - pad / 2),
                group.xs[-1] + pad / 2, snap(rows.gate + pad / 2))
            for gx in group.xs:
                cv.cut("Cont", snap(x + gx), self.global_y(kind, rows.gate))
            thick = piece_height(group.xs[-1] - group.xs[0] + piece)
            put("Metal1.drawing", group.xs[0] - piece / 2, snap(rows.gate - thick / 2),
                group.xs[-1] + piece / 2, snap(rows.gate + thick / 2))

    def tap_y(self, kind: str) -> float:
        """The bottom of a tie's box, its diffusion half of Act.b inside the edge."""
        size = well_tap(Canvas("size"), kind)
        inside = snap(max(rail_half(), r("Act_b") / 2))
        if kind == "ptap":
            return snap(inside - size.metal[1])
        return snap(self.height - inside - size.metal[3])

    def draw_tap(self, cv: Canvas, element: Element) -> None:
        kind = element.kind
        tap = well_tap(cv, kind, x=snap(element.x), y=self.tap_y(kind))
        x0, y0, x1, y1 = tap.metal
        if kind == "ptap":
            cv.box("Metal1.drawing", x0, 0.0, x1, y0)
            # pSD down to the edge, to merge with a mirrored neighbour's rather than face it under pSD.b
            cv.box("pSD.drawing", tap.bbox[0], 0.0, tap.bbox[2], tap.bbox[1])
        else:
            cv.box("Metal1.drawing", x0, y1, x1, self.height)

    def draw_wells(self, cv: Canvas) -> None:
        """One n-well over each island of PMOS and n-well ties, one pSD over each run of PMOS."""
        wells: dict[int, list] = {}
        implants: dict[int, list] = {}
        for index, element in enumerate(self.elements):
            if element.kind == "pmos":
                low = self.layout["pmos"].low[index]
                y0 = self.global_y("pmos", snap(low + max(element.stack.w, contact_diffusion())))
                y1 = self.global_y("pmos", low)
                a0, a1 = element.extent("activ")
                grow = r("NW_c")
                wells.setdefault(element.island, []).append((a0 - grow, y0 - grow, a1 + grow, y1 + grow))
                grow = implant_grow()
                implants.setdefault(element.implant, []).append((a0 - grow, y0 - grow, a1 + grow, y1 + grow))
            elif element.kind == "ntap":
                size = well_tap(Canvas("size"), "ntap")
                y = self.tap_y("ntap")
                wells.setdefault(element.island, []).append(
                    (element.x + size.bbox[0], y + size.bbox[1], element.x + size.bbox[2], y + size.bbox[3]))
        # each well reaches the VDD edge, to merge with a mirrored neighbour's
        for layer, groups in (("NWell.drawing", wells), ("pSD.drawing", implants)):
            for boxes in groups.values():
                top = max(b[3] for b in boxes)
                if layer == "NWell.drawing":
                    top = max(top, self.height)
                cv.box(layer, snap(min(b[0] for b in boxes), up=False), snap(min(b[1] for b in boxes), up=False),
                       snap(max(b[2] for b in boxes)), snap(top))


def via3(cv: Canvas, x: float, y: float) -> None:
    cv.centred("Via3.drawing", x, y, r("Vn_a"), r("Vn_a"))


def draw(cell: Cell, frame: Frame | None = None) -> Canvas:
    """The layout of cell in one line of devices, within frame."""
    return Strip(cell, frame or Frame()).draw()

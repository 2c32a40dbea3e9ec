from __future__ import annotations

from dataclasses import dataclass
from typing import ClassVar

from wolcellkit import kit

KINDS = ("nmos", "pmos")
TAPS = ("ptap", "ntap")


def on_grid(owner: str, name: str, value: float) -> None:
    grid = kit.grid_um()
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ValueError(f"{owner}: {name} = {value} um is off the {grid} um grid")


def at_least(owner: str, name: str, value: float, rule: str) -> None:
    floor = kit.rule(rule)
    if value < floor - 1e-9:
        raise ValueError(f"{owner}: {name} = {value} um is under the kit's minimum {floor} um (rule {rule})")


def centred(owner: str, name: str, value: float) -> None:
    """A finger is drawn about its centre on the grid, so its length must be two grid steps a side."""
    steps = round(value / kit.grid_um())
    if steps % 2:
        raise ValueError(f"{owner}: {name} = {value} um must be a whole number of {2 * kit.grid_um()} um steps")


def whole(owner: str, name: str, value: int, least: int) -> None:
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{owner}: {name} = {value!r} must be a whole number of at least {least}")


@dataclass(frozen=True)
class Stack:
    """Fingers of one device on a shared diffusion, with dummies at both ends."""

    kind: str
    w: float
    l: float
    fingers: int
    dummies: int = 1

    def __post_init__(self) -> None:
        if self.kind not in KINDS:
            raise ValueError(f"mos_stack: unknown kind {self.kind!r}; known: {' '.join(KINDS)}")
        for name, rule in (("w", "Act_a"), ("l", "Gat_a")):
            on_grid("mos_stack", name, getattr(self, name))
            at_least("mos_stack", name, getattr(self, name), rule)
        centred("mos_stack", "l", self.l)
        whole("mos_stack", "fingers", self.fingers, 1)
        whole("mos_stack", "dummies", self.dummies, 1)

    def places(self) -> list[str]:
        """Net of every source/drain place, left to right, dummies' places included."""
        inner = ["S" if i % 2 == 0 else "D" for i in range(self.fingers + 1)]
        return ["S"] * self.dummies + inner + ["S"] * self.dummies

    def gates(self) -> list[str]:
        return ["S"] * self.dummies + ["G"] * self.fingers + ["S"] * self.dummies


@dataclass(frozen=True)
class Pair:
    """Two matched NMOS, A and B, in units of two fingers that share a drain, placed ABBA / BAAB."""

    w: float
    l: float
    units: int
    dummies: int = 1
    kind: ClassVar[str] = "nmos"

    def __post_init__(self) -> None:
        for name, rule in (("w", "Act_a"), ("l", "Gat_a")):
            on_grid("cc_pair", name, getattr(self, name))
            at_least("cc_pair", name, getattr(self, name), rule)
        centred("cc_pair", "l", self.l)
        whole("cc_pair", "units", self.units, 2)
        if self.units % 2:
            raise ValueError(f"cc_pair: units = {self.units} must be even for a common centroid")
        whole("cc_pair", "dummies", self.dummies, 1)

    def order(self) -> str:
        """Device of each unit, left to right: ABBA, then BAAB, alternately."""
        return "".join("ABBA" if k % 2 == 0 else "BAAB" for k in range(self.units // 2))

    def places(self) -> list[str]:
        inner = ["S"]
        for device in self.order():
            inner += [f"D{device}", "S"]
        return ["S"] * self.dummies + inner + ["S"] * self.dummies

    def gates(self) -> list[str]:
        inner = [f"G{device}" for device in self.order() for _ in range(2)]
        return ["S"] * self.dummies + inner + ["S"] * self.dummies


@dataclass(frozen=True)
class Tap:
    """A well or substrate tie: a row of contacts on one diffusion."""

    kind: str
    contacts: int = 1

    def __post_init__(self) -> None:
        if self.kind not in TAPS:
            raise ValueError(f"well_tap: unknown kind {self.kind!r}; known: {' '.join(TAPS)}")
        whole("well_tap", "contacts", self.contacts, 1)


def devices(places: list[str], gates: list[str], kind: str, w: float, l: float) -> list[tuple]:
    """(name, kind, drain, gate, source, w, l) of every finger, dummies included, left to right.

    A finger's left place is its drain where the left place is a drain net; otherwise its right.
    """
    found = []
    for index, gate in enumerate(gates):
        left, right = places[index], places[index + 1]
        drain, source = (left, right) if left.startswith("D") else (right, left)
        found.append((f"M{index}", kind, drain, gate, source, w, l))
    return found


@dataclass(frozen=True)
class Ringed:
    """A stack inside a guard ring of the tie kind that its bulk takes."""

    stack: Stack

    @property
    def ring(self) -> str:
        return "ptap" if self.stack.kind == "nmos" else "ntap"


@dataclass(frozen=True)
class Demo:
    """A demonstration cell of one primitive, signed off on its own."""

    name: str
    part: object
    ports: tuple[str, ...]


def bulk(kind: str) -> str:
    return "VSS" if kind in ("nmos", "ptap") else "VDD"


def held(tap: Tap) -> Stack:
    """The smallest stack whose body a demonstrated tie holds, since LVS needs a device to match."""
    return Stack("nmos" if tap.kind == "ptap" else "pmos", kit.rule("Act_a"), kit.rule("Gat_a"), 1, 1)


def demo_devices(demo: Demo) -> list[tuple]:
    part = demo.part.stack if isinstance(demo.part, Ringed) else demo.part
    if isinstance(part, Tap):
        part = held(part)
    return devices(part.places(), part.gates(), part.kind, part.w, part.l)


DEMOS = (
    Demo("prim_nmos_1f", Stack("nmos", 0.15, 0.13, 1, 1), ("D", "G", "S", "VSS")),
    Demo("prim_nmos_4f", Stack("nmos", 1.0, 0.13, 4, 2), ("D", "G", "S", "VSS")),
    Demo("prim_pmos_1f", Stack("pmos", 0.15, 0.13, 1, 1), ("D", "G", "S", "VDD")),
    Demo("prim_pmos_3f", Stack("pmos", 0.6, 0.13, 3, 1), ("D", "G", "S", "VDD")),
    Demo("prim_ptap_1", Tap("ptap", 1), ("D", "G", "S", "VSS")),
    Demo("prim_ptap_4", Tap("ptap", 4), ("D", "G", "S", "VSS")),
    Demo("prim_ntap_1", Tap("ntap", 1), ("D", "G", "S", "VDD")),
    Demo("prim_ntap_4", Tap("ntap", 4), ("D", "G", "S", "VDD")),
    Demo("prim_pring_1f", Ringed(Stack("nmos", 0.15, 0.13, 1, 1)), ("D", "G", "S", "VSS")),
    Demo("prim_pring_4f", Ringed(Stack("nmos", 1.0, 0.13, 4, 2)), ("D", "G", "S", "VSS")),
    Demo("prim_nring_1f", Ringed(Stack("pmos", 0.15, 0.13, 1, 1)), ("D", "G", "S", "VDD")),
    Demo("prim_nring_3f", Ringed(Stack("pmos", 0.6, 0.13, 3, 1)), ("D", "G", "S", "VDD")),
    Demo("prim_ccpair_2", Pair(0.5, 0.13, 2), ("DA", "DB", "GA", "GB", "S", "VSS")),
    Demo("prim_ccpair_4", Pair(1.0, 0.13, 4), ("DA", "DB", "GA", "GB", "S", "VSS")),
)

"""Device sizes of every cell: the one source of W and L for schematics and layouts.

Widths and lengths are in um and lie on the kit's 5 nm grid. The starting sizes are those of the
plan (architecture, section 3). Ratios are derived here for reports; a sweep that picks them from
the ratios is a later study (pending row brief:sizing).
"""

from __future__ import annotations

from dataclasses import dataclass, fields

from wolcellkit import kit


def _check(owner: object) -> None:
    """Every size on the kit's grid and at or above its minimum: gate length (rule Gat.a) or
    active width (rule Act.a), both read from the kit's rule table."""
    grid = kit.grid_um()
    for item in fields(owner):
        value = getattr(owner, item.name)
        if abs(value / grid - round(value / grid)) > 1e-6:
            raise ValueError(f"{type(owner).__name__}.{item.name} = {value} um is off the {grid} um grid")
        floor = kit.rule("Gat_a") if item.name == "l" else kit.rule("Act_a")
        if value < floor - 1e-9:
            raise ValueError(f"{type(owner).__name__}.{item.name} = {value} um is under the minimum {floor} um")


@dataclass(frozen=True)
class Sram6tSizing:
    """The textbook 6T cell: PU pull-ups, PD pull-downs, AX access devices."""

    pu: float = 0.15
    pd: float = 0.50
    ax: float = 0.30
    l: float = 0.13

    def __post_init__(self) -> None:
        _check(self)

    @property
    def cell_ratio(self) -> float:
        return self.pd / self.ax

    @property
    def pullup_ratio(self) -> float:
        return self.pu / self.ax

    def widths(self) -> dict[str, float]:
        """{device: W in um}, by the device names of wolcellkit.devices."""
        return {"PU1": self.pu, "PU2": self.pu, "PD1": self.pd, "PD2": self.pd, "AX1": self.ax, "AX2": self.ax}


@dataclass(frozen=True)
class Sram8tSizing:
    """The 8T feedback-cut cell, device names as in the architecture's section 3."""

    n1: float = 0.80  # pull-down of QB, in series with N5
    n2: float = 0.50  # pull-down of Q
    n3: float = 0.30  # access for writing 0 (BL, WL)
    n4: float = 0.30  # access for writing 1 and reading (BLB, R)
    n5: float = 0.80  # feedback cut, NMOS half (W)
    p1: float = 0.15  # pull-up of QB
    p2: float = 0.15  # pull-up of Q, in series with P3
    p3: float = 0.30  # feedback cut, PMOS half (WB)
    l: float = 0.13

    def __post_init__(self) -> None:
        _check(self)

    @property
    def cell_ratio(self) -> float:
        """The read pull-down stack N1 and N5 in series, against the read access N4."""
        return 1.0 / (1.0 / self.n1 + 1.0 / self.n5) / self.n4

    @property
    def pullup_ratio(self) -> float:
        """P1 against N4, the ratio that writing 1 depends on."""
        return self.p1 / self.n4

    def widths(self) -> dict[str, float]:
        return {name.upper(): getattr(self, name) for name in ("p1", "p2", "p3", "n1", "n2", "n3", "n4", "n5")}


SRAM6T = Sram6tSizing()
SRAM8T = Sram8tSizing()

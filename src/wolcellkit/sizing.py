"""Device sizes of every cell, set by their ratios: the one source of W and L for schematics and
layouts.

A cell is given by one reference width and the ratios that its stability depends on. Every other
width follows and is rounded to the kit's 5 nm grid, so the ratios a cell really has (the
properties) can differ from the ones asked for by a grid step. The defaults are the starting sizes
of the architecture's section 3; studies/sizing holds the sweep that checks them.
"""

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit import kit


def _on_grid(owner: str, name: str, value: float) -> None:
    grid = kit.grid_um()
    if abs(value / grid - round(value / grid)) > 1e-6:
        raise ValueError(f"{owner}.{name} = {value} um is off the {grid} um grid")


def _width(owner: str, name: str, value: float) -> float:
    """A derived width on the nearest grid point, refused under the kit's minimum (Act.a)."""
    if not value > 0:
        raise ValueError(f"{owner}: the ratios ask for {name} = {value:.4g} um, which no device has")
    grid = kit.grid_um()
    width = round(round(value / grid) * grid, 6)
    if width < kit.rule("Act_a") - 1e-9:
        raise ValueError(f"{owner}.{name} = {width} um is under the minimum {kit.rule('Act_a')} um")
    return width


def _length(owner: str, l: float) -> None:
    _on_grid(owner, "l", l)
    if l < kit.rule("Gat_a") - 1e-9:
        raise ValueError(f"{owner}.l = {l} um is under the minimum {kit.rule('Gat_a')} um")


def _series(first: float, second: float) -> float:
    return first * second / (first + second)


def _partner(stack: float, known: float) -> float:
    """The width that in series with known gives stack."""
    return 1.0 / (1.0 / stack - 1.0 / known) if 0 < stack < known * (1 - 1e-9) else -1.0


@dataclass(frozen=True)
class Sram6tSizing:
    """The textbook 6T cell: AX accesses, PD pull-downs, PU pull-ups."""

    ax: float = 0.30
    cell_ratio: float = 5 / 3  # PD against AX
    pullup_ratio: float = 0.5  # PU against AX
    l: float = 0.13

    def __post_init__(self) -> None:
        _on_grid("Sram6tSizing", "ax", self.ax)
        _width("Sram6tSizing", "ax", self.ax)
        _length("Sram6tSizing", self.l)
        self.widths()

    @property
    def pd(self) -> float:
        return _width("Sram6tSizing", "pd", self.cell_ratio * self.ax)

    @property
    def pu(self) -> float:
        return _width("Sram6tSizing", "pu", self.pullup_ratio * self.ax)

    def ratios(self) -> dict[str, float]:
        """The ratios of the drawn widths."""
        return {"cell": self.pd / self.ax, "pullup": self.pu / self.ax}

    def widths(self) -> dict[str, float]:
        """{device: W in um}, by the device names of wolcellkit.devices."""
        pd, pu = self.pd, self.pu
        return {"PU1": pu, "PU2": pu, "PD1": pd, "PD2": pd, "AX1": self.ax, "AX2": self.ax}


@dataclass(frozen=True)
class Sram8tSizing:
    """The 8T feedback-cut cell, device names as in the architecture's section 3.

    N4, the read access, is the reference. The read stack N1 and N5 in series against N4 is the
    cell ratio, P1 against N4 the pull-up ratio that writing 1 depends on, and the pull-up stack of
    Q's inverter (P2 and P3 in series) against N2 sets that inverter's trip, which a read must not
    reach.
    """

    n4: float = 0.30
    cell_ratio: float = 4 / 3  # N1 in series with N5, against N4
    pullup_ratio: float = 0.5  # P1 against N4
    n5_wl: float = 0.80 / 0.13  # the NMOS cut
    p3_wl: float = 0.30 / 0.13  # the PMOS cut
    q_trip: float = 0.2  # P2 in series with P3, against N2
    n2_ratio: float = 5 / 3  # N2 against N4
    n3_ratio: float = 1.0  # N3, the write-0 access, against N4
    l: float = 0.13

    def __post_init__(self) -> None:
        _on_grid("Sram8tSizing", "n4", self.n4)
        _width("Sram8tSizing", "n4", self.n4)
        _length("Sram8tSizing", self.l)
        self.widths()

    def _w(self, name: str, value: float) -> float:
        return _width("Sram8tSizing", name, value)

    @property
    def n5(self) -> float:
        return self._w("n5", self.n5_wl * self.l)

    @property
    def n1(self) -> float:
        return self._w("n1", _partner(self.cell_ratio * self.n4, self.n5))

    @property
    def p1(self) -> float:
        return self._w("p1", self.pullup_ratio * self.n4)

    @property
    def p3(self) -> float:
        return self._w("p3", self.p3_wl * self.l)

    @property
    def n2(self) -> float:
        return self._w("n2", self.n2_ratio * self.n4)

    @property
    def p2(self) -> float:
        return self._w("p2", _partner(self.q_trip * self.n2, self.p3))

    @property
    def n3(self) -> float:
        return self._w("n3", self.n3_ratio * self.n4)

    def ratios(self) -> dict[str, float]:
        """The ratios of the drawn widths."""
        return {"cell": _series(self.n1, self.n5) / self.n4, "pullup": self.p1 / self.n4,
                "n5_wl": self.n5 / self.l, "p3_wl": self.p3 / self.l,
                "q_trip": _series(self.p2, self.p3) / self.n2}

    def widths(self) -> dict[str, float]:
        """{device: W in um}, by the device names of wolcellkit.devices."""
        return {name.upper(): getattr(self, name) for name in ("p1", "p2", "p3", "n1", "n2", "n3", "n4", "n5")}


SRAM6T = Sram6tSizing()
SRAM8T = Sram8tSizing()

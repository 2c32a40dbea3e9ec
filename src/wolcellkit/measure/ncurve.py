"""N-curve figures of one cell, after "Analysis of Power and Stability of 7T SRAM Cell" (section III).

The N-curve is the current that a source drives into a storage node while it sweeps the node from
0 to vdd. It crosses zero at the stable point A, the metastable point B and the other stable point
C. SVNM is V_B - V_A, SINM the peak current between A and B, WTV is V_C - V_B and WTI the peak
negative current between B and C, taken here as a magnitude. A cell that is not symmetric has an
N-curve at each storage node, and each figure is judged on the worse of the two.

Current into the node is positive. The text of that paper's section III gives no sign, and its
Table I prints SINM positive and WTI negative, which is this convention: between A and B the cell
pulls the node back to A, so the source must drive current in to hold it.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

SWEEP_SLACK = 1e-6

# Currents within 10 pA of zero have no sign and count as zero, because ngspice settles currents to
# its abstol of 1 pA. At vdd the forced node sits at the supply and at its bitline, so only leakage
# flows there (2 pA at ss_cold in the bench's runs on the build of 827d973). An end point within
# the floor is therefore a crossing: C of a read N-curve lies at vdd or inside the last step, and A
# of a curve without a disturbing access lies at 0 V.
ZERO_FLOOR = 1e-11


class NCurveError(RuntimeError):
    """A curve that cannot be read or is not a whole N-curve."""


class FewCrossings(Exception):
    """A whole curve that crosses zero fewer than three times, so its figures are undefined."""


@dataclass(frozen=True)
class NCurve:
    crossings: tuple[float, float, float]  # A, B and C in V
    sinm: float  # A, peak current into the node between A and B
    wti: float  # A, magnitude of the peak negative current between B and C

    @property
    def svnm(self) -> float:
        return self.crossings[1] - self.crossings[0]

    @property
    def wtv(self) -> float:
        return self.crossings[2] - self.crossings[1]

    def figures(self) -> dict[str, float]:
        """SVNM and WTV in V, SINM and WTI in A."""
        return {"svnm": self.svnm, "sinm": self.sinm, "wtv": self.wtv, "wti": self.wti}


def worse(first: NCurve, second: NCurve) -> dict[str, float]:
    """The smaller of each figure of two storage nodes."""
    return {name: min(value, second.figures()[name]) for name, value in first.figures().items()}


def side_difference(first: NCurve, second: NCurve) -> tuple[float, str]:
    """The largest difference of a figure between two storage nodes, as a fraction of the smaller
    value, and the figure's name (empty when every figure is equal)."""
    largest, which = 0.0, ""
    for name, one in first.figures().items():
        other = second.figures()[name]
        if one == other:
            continue
        smaller = min(one, other)
        if smaller <= 0:
            raise NCurveError(f"{name} is {one:.6g} at one node and {other:.6g} at the other, "
                              "so their difference has no relative size")
        if abs(one - other) / smaller > largest:
            largest, which = abs(one - other) / smaller, name
    return largest, which


def check_curve(name: str, voltage: np.ndarray, current: np.ndarray, vdd: float) -> None:
    if voltage.ndim != 1 or voltage.shape != current.shape or len(voltage) < 3:
        raise NCurveError(f"{name}: the curve needs a voltage and a current of equal length, at least 3 points")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise NCurveError(f"{name}: the curve holds a value that is not a number")
    if np.any(np.diff(voltage) <= 0):
        back = int(np.argmax(np.diff(voltage) <= 0))
        raise NCurveError(f"{name}: the sweep does not rise from {voltage[back]:.4f} V to {voltage[back + 1]:.4f} V")
    if abs(voltage[0]) > SWEEP_SLACK or abs(voltage[-1] - vdd) > SWEEP_SLACK:
        raise NCurveError(f"{name}: the sweep runs from {voltage[0]:.4f} V to {voltage[-1]:.4f} V, "
                          f"not from 0 V to vdd {vdd:g} V")


def crossings(voltage: np.ndarray, current: np.ndarray) -> list[float]:
    """Zero crossings in V, interpolated inside a step; a run of zero samples is one crossing."""
    sign = np.where(np.abs(current) <= ZERO_FLOOR, 0, np.sign(current)).astype(int)
    found = []
    k = 0
    while k < len(voltage):
        if sign[k] == 0:
            last = k
            while last + 1 < len(voltage) and sign[last + 1] == 0:
                last += 1
            found.append(0.5 * (voltage[k] + voltage[last]))
            k = last + 1
            continue
        if k + 1 < len(voltage) and sign[k] * sign[k + 1] < 0:
            share = current[k] / (current[k] - current[k + 1])
            found.append(voltage[k] + share * (voltage[k + 1] - voltage[k]))
        k += 1
    return [float(v) for v in found]


def ncurve(voltage, current, vdd: float, name: str = "N-curve") -> NCurve:
    """voltage is the sweep of the forced node in V, current the current into it in A."""
    voltage, current = np.asarray(voltage, dtype=float), np.asarray(current, dtype=float)
    check_curve(name, voltage, current, vdd)

    found = crossings(voltage, current)
    listed = ", ".join(f"{v:.4f}" for v in found) or "none"
    if len(found) < 3:
        raise FewCrossings(f"{name}: the current crosses zero {len(found)} times (at {listed} V), "
                           "fewer than the three of a bistable cell")
    if len(found) > 3:
        raise NCurveError(f"{name}: the current crosses zero {len(found)} times (at {listed} V); "
                          "an N-curve crosses three times")
    a, b, c = found

    # between A and B the current must be positive, between B and C negative
    first = current[(voltage > a) & (voltage < b) & (np.abs(current) > ZERO_FLOOR)]
    second = current[(voltage > b) & (voltage < c) & (np.abs(current) > ZERO_FLOOR)]
    if np.any(first < 0) or np.any(second > 0):
        raise NCurveError(f"{name}: the current is negative between A and B or positive between B and C "
                          f"(crossings at {listed} V); current into the node is expected")
    sinm = float(first.max()) if first.size else 0.0
    wti = float(-second.min()) if second.size else 0.0
    return NCurve((a, b, c), sinm, wti)


def read_curve(path: str | Path) -> tuple[np.ndarray, np.ndarray]:
    """The sweep and the current of an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise NCurveError(f"no curve file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NCurveError(f"{path} cannot be read as numbers: {error}") from error
    if table.shape[0] < 3 or table.shape[1] != 2:
        raise NCurveError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns; "
                          "a sweep and a current are expected")
    if not np.all(np.isfinite(table)):
        raise NCurveError(f"{path} holds a value that is not a number")
    return table[:, 0], table[:, 1]

"""Butterfly static noise margin from the two transfer curves of one cell.

Curve A is the output of Q's load inverter while Q is forced (x = Q, y = QB); curve B is Q while
QB is forced (x = Q, y = QB as well, once read back). In axes turned by 45 degrees each curve is
a single-valued function of u = (x - y) / sqrt 2, and the side of the largest square between them
at u is their distance along v = (x + y) / sqrt 2, over sqrt 2. A lobe is a stretch of u between
two crossings of the curves; a lobe that no pair of crossings closes counts as 0 mV.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)


class SnmError(RuntimeError):
    """Curves that cannot be read or do not meet."""


@dataclass(frozen=True)
class Butterfly:
    lobes: tuple[float, float]  # largest square in V of the closed lobes where curve A lies below B along v, then above
    crossings: int

    @property
    def snm(self) -> float:
        return min(self.lobes)


def _turned(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    u, v = (x - y) / ROOT2, (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        keep = np.concatenate([[True], np.diff(u) > 0])
        u, v = u[keep], v[keep]
    return u, v


def butterfly(forced_q: tuple[np.ndarray, np.ndarray], forced_qb: tuple[np.ndarray, np.ndarray]) -> Butterfly:
    """forced_q is (Q, QB) with Q forced; forced_qb is (QB, Q) with QB forced. Volts."""
    qa, qba = (np.asarray(a, dtype=float) for a in forced_q)
    qbb, qb_ = (np.asarray(a, dtype=float) for a in forced_qb)
    for name, (first, second) in (("Q forced", (qa, qba)), ("QB forced", (qbb, qb_))):
        if first.ndim != 1 or first.shape != second.shape or len(first) < 3:
            raise SnmError(f"{name}: the curve needs two columns of equal length, at least 3 points")
        if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
            raise SnmError(f"{name}: the curve holds a value that is not a number")
    ua, va = _turned(qa, qba)
    ub, vb = _turned(qb_, qbb)
    low, high = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if high <= low:
        raise SnmError("the two curves share no stretch of the turned axis")
    u = np.union1d(ua[(ua >= low) & (ua <= high)], ub[(ub >= low) & (ub <= high)])
    gap = np.interp(u, ua, va) - np.interp(u, ub, vb)

    # crossings, where the gap changes sign or touches zero; a run of zeros is one crossing
    sign = np.where(np.abs(gap) < 1e-12, 0.0, np.sign(gap))
    crossings = []
    for k in range(len(u)):
        if sign[k] == 0 and (k == 0 or sign[k - 1] != 0):
            crossings.append(float(k))
        if k + 1 < len(u) and sign[k] * sign[k + 1] < 0:
            crossings.append(k + 0.5)
    if not crossings:
        raise SnmError("the two curves never cross, so they hold no stable state")

    # a closed lobe lies between two crossings: the largest square on each side of the gap's sign
    lobes = {-1.0: 0.0, 1.0: 0.0}
    index = np.arange(len(u))
    for first, last in zip(crossings, crossings[1:]):
        inside = (index > first) & (index < last) & (sign != 0)
        if inside.any():
            side = float(sign[inside][0])
            lobes[side] = max(lobes[side], float(np.max(np.abs(gap[inside]))) / ROOT2)
    return Butterfly((lobes[-1.0], lobes[1.0]), len(crossings))


def read_curves(path: str | Path) -> tuple[np.ndarray, ...]:
    """The columns of an ngspice wrdata file written with wr_singlescale: the sweep, then each value."""
    path = Path(path)
    if not path.is_file():
        raise SnmError(f"no curve file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SnmError(f"{path} cannot be read as numbers: {error}") from error
    if table.shape[0] < 3 or table.shape[1] < 2:
        raise SnmError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns; a sweep and its values are expected")
    if not np.all(np.isfinite(table)):
        raise SnmError(f"{path} holds a value that is not a number")
    return tuple(table[:, k] for k in range(table.shape[1]))


def millivolts(value: float) -> float:
    return round(value * 1000.0, 1)

"""Butterfly static noise margin from the two transfer curves of one cell.

Curve A is the output of Q's load inverter while Q is forced (x = Q, y = QB); curve B is Q while
QB is forced (x = Q, y = QB as well, once read back). In axes turned by 45 degrees each curve is
a single-valued function of u = (x - y) / sqrt 2, and the side of the largest square between them
at u is their distance along v = (x + y) / sqrt 2, over sqrt 2. A lobe is a stretch of u between
two crossings of the curves; a lobe that no pair of crossings closes counts as 0 mV.

Both curves must be whole falling transfer curves over a sweep from 0.1 V below ground to 0.1 V
above vdd, because the turned axes assume it and a lobe left open by a short sweep reads as 0 mV.
"""

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT2 = math.sqrt(2.0)
REACH = 0.1
SWEEP_SLACK = 1e-6

# The snm bench's curves rise by at most 35 nV, where the solver settles near the rails (every
# corner and 30 mismatch samples, on the build of 827d973). The same decks on the sizing study's
# P3-in-pull-down wiring (schematic, at 827d973) rise by up to 6.1 mV past vdd, and their lobes
# still match the brute-force square within its 0.5 mV grid. 10 mV admits both, and a bump just
# under it moves a lobe by less than 1 mV.
RISE_LIMIT = 1e-2


class SnmError(RuntimeError):
    """Curves that cannot be read, are not whole transfer curves, or do not meet."""


@dataclass(frozen=True)
class Butterfly:
    lobes: tuple[float, float]  # largest square in V of the closed lobes where curve A lies below B along v, then above
    crossings: int

    @property
    def snm(self) -> float:
        return min(self.lobes)


def check_reach(name: str, sweep: np.ndarray, vdd: float) -> None:
    """Refuses a sweep that falls back or does not run from -0.1 V to vdd + 0.1 V."""
    if np.any(np.diff(sweep) < 0):
        back = int(np.argmax(np.diff(sweep) < 0))
        raise SnmError(f"{name}: the sweep falls back from {sweep[back]:.4f} V to {sweep[back + 1]:.4f} V")
    low, high = -REACH, vdd + REACH
    if sweep[0] > low + SWEEP_SLACK or sweep[-1] < high - SWEEP_SLACK:
        raise SnmError(f"{name}: the sweep runs from {sweep[0]:.4f} V to {sweep[-1]:.4f} V, "
                       f"short of {low:.4f} V to {high:.4f} V at vdd {vdd:g} V")


def check_transfer(name: str, sweep: np.ndarray, response: np.ndarray, vdd: float) -> None:
    """Refuses a response that rises with its sweep or falls by less than half the supply."""
    rise = response - np.minimum.accumulate(response)
    top = int(np.argmax(rise))
    if rise[top] > RISE_LIMIT:
        bottom = int(np.argmin(response[:top + 1]))
        raise SnmError(f"{name}: the response rises by {rise[top] * 1000:.2f} mV from {sweep[bottom]:.4f} V "
                       f"to {sweep[top]:.4f} V of the sweep, so it is not a falling transfer curve")
    fall = response[0] - response[-1]
    if fall < vdd / 2:
        raise SnmError(f"{name}: the response falls by {fall * 1000:.1f} mV over the sweep "
                       f"({response[0]:.4f} V to {response[-1]:.4f} V), less than half of vdd {vdd:g} V")


def shared_sweep(sweeps: dict[str, np.ndarray], vdd: float) -> np.ndarray:
    """The one sweep of a butterfly's curve files, keyed by file name."""
    for name, sweep in sweeps.items():
        check_reach(name, sweep, vdd)
    (first_name, first), *others = sweeps.items()
    for name, sweep in others:
        if sweep.shape != first.shape or np.max(np.abs(sweep - first)) > SWEEP_SLACK:
            raise SnmError(f"{name} and {first_name} do not share one sweep ({len(sweep)} and {len(first)} points)")
    return first


def _turned(x: np.ndarray, y: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    u, v = (x - y) / ROOT2, (x + y) / ROOT2
    order = np.argsort(u, kind="stable")
    u, v = u[order], v[order]
    if np.any(np.diff(u) <= 0):
        keep = np.concatenate([[True], np.diff(u) > 0])
        u, v = u[keep], v[keep]
    return u, v


@dataclass(frozen=True)
class _Gap:
    u: np.ndarray
    gap: np.ndarray
    sign: np.ndarray
    crossings: list[float]  # index into u, or k + 0.5 for a sign change between k and k + 1
    curve_a: tuple[np.ndarray, np.ndarray]


def _gap(forced_q, forced_qb, vdd: float, names: tuple[str, str]) -> _Gap:
    qa, qba = (np.asarray(a, dtype=float) for a in forced_q)
    qbb, qb_ = (np.asarray(a, dtype=float) for a in forced_qb)
    for name, (sweep, response) in zip(names, ((qa, qba), (qbb, qb_))):
        if sweep.ndim != 1 or sweep.shape != response.shape or len(sweep) < 3:
            raise SnmError(f"{name}: the curve needs two columns of equal length, at least 3 points")
        if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(response))):
            raise SnmError(f"{name}: the curve holds a value that is not a number")
        check_reach(name, sweep, vdd)
        check_transfer(name, sweep, response, vdd)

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
    return _Gap(u, gap, sign, crossings, (ua, va))


def butterfly(forced_q: tuple[np.ndarray, np.ndarray], forced_qb: tuple[np.ndarray, np.ndarray], vdd: float,
              names: tuple[str, str] = ("Q forced", "QB forced")) -> Butterfly:
    """forced_q is (Q, QB) with Q forced; forced_qb is (QB, Q) with QB forced. Volts."""
    found = _gap(forced_q, forced_qb, vdd, names)

    # a closed lobe lies between two crossings: the largest square on each side of the gap's sign
    lobes = {-1.0: 0.0, 1.0: 0.0}
    index = np.arange(len(found.u))
    for first, last in zip(found.crossings, found.crossings[1:]):
        inside = (index > first) & (index < last) & (found.sign != 0)
        if inside.any():
            side = float(found.sign[inside][0])
            lobes[side] = max(lobes[side], float(np.max(np.abs(found.gap[inside]))) / ROOT2)
    return Butterfly((lobes[-1.0], lobes[1.0]), len(found.crossings))


def crossing_points(forced_q: tuple[np.ndarray, np.ndarray], forced_qb: tuple[np.ndarray, np.ndarray], vdd: float,
                    names: tuple[str, str] = ("Q forced", "QB forced")) -> list[tuple[float, float]]:
    """The points (Q, QB) in volts where the two curves meet, from the state with Q high to that with Q low."""
    found = _gap(forced_q, forced_qb, vdd, names)
    u, gap = found.u, found.gap
    points = []
    for crossing in found.crossings:
        k = int(crossing)
        if crossing == k:
            at = u[k]
        else:
            at = u[k] + (u[k + 1] - u[k]) * gap[k] / (gap[k] - gap[k + 1])
        along = float(np.interp(at, *found.curve_a))
        points.append((float(at + along) / ROOT2, float(along - at) / ROOT2))
    return points[::-1]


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

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

DIRECTIONS = ("rise", "fall")


class DelayError(RuntimeError):
    """A waveform that cannot be read, or an edge that does not come."""


@dataclass(frozen=True)
class Swing:
    trigger: float  # s, the trigger's crossing
    target: float  # s, the target's crossing of its level
    start: float  # V, the target before the edge
    end: float  # V, the target once settled
    level: float  # V

    @property
    def delay(self) -> float:
        return self.target - self.trigger


def read_waves(path: str | Path) -> dict[str, np.ndarray]:
    """An ngspice wrdata file written with wr_singlescale and wr_vecnames, by column name in lower case."""
    path = Path(path)
    if not path.is_file():
        raise DelayError(f"no waveform file {path}")
    try:
        with path.open(encoding="ascii") as stream:
            names = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except (UnicodeDecodeError, ValueError) as error:
        raise DelayError(f"{path} cannot be read as a table of numbers: {error}") from error
    if not names or names[0] != "time":
        raise DelayError(f"{path} does not start with a header line naming time and its vectors")
    if len(set(names)) != len(names):
        raise DelayError(f"{path} names a column twice")
    if table.shape[0] < 2:
        raise DelayError(f"{path} holds {table.shape[0]} rows; a transient is expected")
    if table.shape[1] != len(names):
        raise DelayError(f"{path} holds {table.shape[1]} columns under {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise DelayError(f"{path} holds a value that is not a number")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise DelayError(f"{path}: time does not increase from row to row")
    return {name.lower(): table[:, k] for k, name in enumerate(names)}


def crossings(time: np.ndarray, values: np.ndarray, level: float, direction: str) -> np.ndarray:
    """Every time at which values cross level going in direction, linearly interpolated. A sample
    exactly on the level counts when the wave arrives there from the other side."""
    if direction not in DIRECTIONS:
        raise DelayError(f"direction {direction!r} is neither rise nor fall")
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise DelayError("time and values must be two columns of equal length, at least 2 points")
    offset = values - level if direction == "rise" else level - values

    # below the level at k, at or above it at k + 1
    found = np.flatnonzero((offset[:-1] < 0) & (offset[1:] >= 0))
    fraction = -offset[found] / (offset[found + 1] - offset[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def crossing(time: np.ndarray, values: np.ndarray, level: float, direction: str, after: float) -> float:
    """First crossing after `after`."""
    later = [when for when in crossings(time, values, level, direction) if when > after]
    if not later:
        raise DelayError(f"no {direction} through {level:.4g} V after {after * 1e12:.1f} ps")
    return float(later[0])


def last_crossing(time: np.ndarray, values: np.ndarray, level: float, direction: str, after: float,
                  before: float) -> float:
    """Last crossing after `after` and before `before`: the instant from which the wave stays past
    the level up to `before`, so a kick through the level that sags back is not taken."""
    inside = [when for when in crossings(time, values, level, direction) if after < when < before]
    if not inside:
        raise DelayError(f"no {direction} through {level:.4g} V between {after * 1e12:.1f} ps and {before * 1e12:.1f} ps")
    return float(inside[-1])


def value_at(time: np.ndarray, values: np.ndarray, when: float) -> float:
    time = np.asarray(time, dtype=float)
    if not time[0] <= when <= time[-1]:
        raise DelayError(f"{when * 1e12:.1f} ps lies outside the waveform ({time[0] * 1e12:.1f} to {time[-1] * 1e12:.1f} ps)")
    return float(np.interp(when, time, values))


def swing_delay(time, trigger, target, *, trigger_level: float, trigger_direction: str, after: float,
                direction: str, before: float, settled: float, fraction: float = 0.9,
                steady: float = 50e-12, tolerance: float = 0.02) -> Swing:
    """Delay from the trigger's first crossing after `after` to the target's last crossing of
    `fraction` of its swing before `settled`, the swing running from its value at time `before` to
    its value at time `settled`. The target must swing in `direction`, stay within `tolerance` of
    its swing for `steady` seconds up to `settled`, and cross its level after the trigger."""
    if direction not in DIRECTIONS:
        raise DelayError(f"direction {direction!r} is neither rise nor fall")
    if not 0 < fraction < 1:
        raise DelayError(f"fraction {fraction} of the swing lies outside 0 to 1")
    time, target = np.asarray(time, dtype=float), np.asarray(target, dtype=float)
    start, end = value_at(time, target, before), value_at(time, target, settled)
    if (end > start) != (direction == "rise") or end == start:
        raise DelayError(f"the target settles from {start:.4g} V to {end:.4g} V, which is no {direction}")
    window = (time >= settled - steady) & (time <= settled)
    if np.any(np.abs(target[window] - end) > tolerance * abs(end - start)):
        raise DelayError(f"the target still moves in the {steady * 1e12:.0f} ps before {settled * 1e12:.1f} ps, so it has not settled")
    when = crossing(time, trigger, trigger_level, trigger_direction, after)
    if not before <= when <= settled:
        raise DelayError(f"the trigger at {when * 1e12:.1f} ps lies outside its swing's window")
    level = start + fraction * (end - start)
    try:
        reached = last_crossing(time, target, level, direction, when, settled)
    except DelayError:
        late = crossing(time, target, level, direction, when)
        raise DelayError(f"the target reaches {level:.4g} V only at {late * 1e12:.1f} ps, after it was taken as settled") from None
    return Swing(when, reached, start, end, level)


def worse(first: float, second: float) -> float:
    for value in (first, second):
        if not np.isfinite(value) or value <= 0:
            raise DelayError(f"delay {value} is not a positive time")
    return max(first, second)


def picoseconds(value: float) -> float:
    return round(value * 1e12, 1)

from __future__ import annotations

from collections.abc import Mapping
from typing import TypeVar

from wolcellkit.measure.read import BenchError, drawn

Key = TypeVar("Key")


def current_sum(point: dict[str, float], sources: tuple[str, ...]) -> float:
    """The current drawn from the named sources, amperes."""
    return sum(drawn(point[name]) for name in sources)


def worse(values: Mapping[Key, float]) -> tuple[Key, float]:
    """The key and value of the larger leakage."""
    if not values:
        raise BenchError("no stored value to compare")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def nanoamperes(value: float) -> float:
    return round(value * 1e9, 6)

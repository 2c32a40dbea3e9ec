from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from wolcellkit.measure.delay import DelayError, crossing, read_waves, value_at

# a bitline is restored once within this share of vdd
RESTORED = 0.99
# a storage node lies within this share of vdd of its rail
MARGIN = 0.2
# the sink's capacitance is read between these shares of vdd on the line's fall
UPPER = 0.95
LOWER = 0.05


class EnergyError(RuntimeError):
    """A run whose energy cannot be measured: a missing or garbled input, an edge that does not
    come, or a write that did not flip its cell."""


@dataclass(frozen=True)
class Window:
    start: float  # s
    returned: float  # s, the precharge back on
    end: float  # s, both bitlines restored
    limit: float  # s, the next precharge-off


def instant(value: float) -> str:
    return f"{value * 1e12:.1f} ps"


def waves(path: str | Path) -> dict[str, np.ndarray]:
    try:
        return read_waves(path)
    except DelayError as error:
        raise EnergyError(str(error)) from None


def column(table: dict[str, np.ndarray], name: str) -> np.ndarray:
    if name not in table:
        raise EnergyError(f"the waveforms hold no column {name}")
    return table[name]


def require(table: dict[str, np.ndarray], names: Iterable[str]) -> None:
    missing = [name for name in names if name not in table]
    if missing:
        raise EnergyError(f"the waveforms hold no column {', '.join(missing)}")


def edge(table: dict[str, np.ndarray], name: str, level: float, direction: str, after: float) -> float:
    try:
        return crossing(column(table, "time"), column(table, name), level, direction, after)
    except DelayError as error:
        raise EnergyError(f"{name}: {error}") from None


def level_at(table: dict[str, np.ndarray], name: str, when: float) -> float:
    try:
        return value_at(column(table, "time"), column(table, name), when)
    except DelayError as error:
        raise EnergyError(f"{name}: {error}") from None


def integral(time, values, start: float, end: float) -> float:
    """Trapezoid integral of values from start to end, both ends interpolated between samples."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if not time[0] <= start < end <= time[-1]:
        raise EnergyError(f"the window from {instant(start)} to {instant(end)} does not lie inside "
                          f"the waveforms ({instant(time[0])} to {instant(time[-1])})")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    samples = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2)


def delivered(table: dict[str, np.ndarray], source: str, start: float, end: float) -> float:
    """Energy in J that the voltage source vSOURCE delivers from start to end, from the columns
    v(SOURCE) and i(vSOURCE). The branch current of a source that delivers current is negative in
    ngspice, so it is negated here."""
    power = -column(table, f"v({source})") * column(table, f"i(v{source})")
    return integral(column(table, "time"), power, start, end)


def least(table: dict[str, np.ndarray], name: str, start: float, end: float) -> float:
    time, values = column(table, "time"), column(table, name)
    inside = values[(time > start) & (time < end)]
    ends = (level_at(table, name, start), level_at(table, name, end))
    return float(min(ends + tuple(inside)))


def restore_end(table: dict[str, np.ndarray], bitlines: Sequence[str], vdd: float, returned: float) -> float:
    """The instant from which every bitline is back within RESTORED of vdd: for each one below it as
    the precharge returns, its first rise through it, and the latest of these."""
    end = returned
    for name in bitlines:
        if level_at(table, name, returned) < RESTORED * vdd:
            end = max(end, edge(table, name, RESTORED * vdd, "rise", returned))
    return end


def write_window(table: dict[str, np.ndarray], precharge: str, inputs: Sequence[str], bitlines: Sequence[str],
                 vdd: float, after: float, lead: float) -> Window:
    """A write's window, from lead before its precharge input's first fall after `after` to the
    restore of its bitlines. It must open no earlier than `after` and close before the next fall of
    any of the precharge inputs."""
    off = edge(table, precharge, vdd / 2, "fall", after)
    returned = edge(table, precharge, vdd / 2, "rise", off)
    end = restore_end(table, bitlines, vdd, returned)
    limit = min(edge(table, name, vdd / 2, "fall", returned) for name in inputs)
    if end >= limit:
        raise EnergyError(f"the bitlines {' and '.join(bitlines)} are restored only at {instant(end)}, "
                          f"after the precharge turns off again at {instant(limit)}")
    if off - lead < after:
        raise EnergyError(f"{precharge} falls at {instant(off)}, less than {instant(lead)} after "
                          f"{instant(after)}, so its window would reach back over the one before it")
    return Window(off - lead, returned, end, limit)


def check_state(table: dict[str, np.ndarray], q: str, qb: str, value: int, when: float, vdd: float,
                what: str) -> None:
    """Refuses a cell that does not hold value (1 for Q high) at `when`, each node within MARGIN
    of vdd of its rail."""
    q_level, qb_level = level_at(table, q, when), level_at(table, qb, when)
    high, low = (q_level, qb_level) if value else (qb_level, q_level)
    if high < (1 - MARGIN) * vdd or low > MARGIN * vdd:
        raise EnergyError(f"{what}: Q {q_level:.3f} V and QB {qb_level:.3f} V at {instant(when)}, "
                          f"so the cell does not hold {value}")


def sink_capacitance(table: dict[str, np.ndarray], line: str, sink: float, vdd: float, after: float,
                     start: float, stop: float) -> float:
    """Capacitance in F of a line that a constant current sink drains from start to stop: the
    charge between its falls through UPPER and LOWER of vdd over the voltage between them."""
    upper = edge(table, line, UPPER * vdd, "fall", after)
    lower = edge(table, line, LOWER * vdd, "fall", upper)
    if upper < start or lower > stop:
        raise EnergyError(f"{line} falls from {UPPER:g} to {LOWER:g} of vdd between {instant(upper)} and "
                          f"{instant(lower)}, outside the sink's window from {instant(start)} to "
                          f"{instant(stop)}")
    return sink * (lower - upper) / ((UPPER - LOWER) * vdd)


def check_closed(table: dict[str, np.ndarray], lines: Iterable[str], start: float, stop: float, vdd: float) -> None:
    """Refuses an access line that rises past MARGIN of vdd between start and stop, because an open
    access lets the cell drain the line that a sink is timing."""
    time = column(table, "time")
    for line in lines:
        values = column(table, line)
        inside = (time >= start) & (time <= stop)
        highest = max([level_at(table, line, start), level_at(table, line, stop), *values[inside]])
        if highest > MARGIN * vdd:
            raise EnergyError(f"{line} reaches {highest:.3f} V between {instant(start)} and {instant(stop)}, "
                              f"so an access is open while the sinks time the bitlines")


def capacitor_check(table: dict[str, np.ndarray], source: str, node: str, capacitor: float, vdd: float,
                    start: float) -> tuple[float, float]:
    """Energy that source delivers from start to the end of the data, and the hand value C x vdd x dV
    of the node's rise over the same time."""
    end = float(column(table, "time")[-1])
    energy = delivered(table, source, start, end)
    hand = capacitor * vdd * (level_at(table, node, end) - level_at(table, node, start))
    return energy, hand


def error_pct(measured: float, hand: float) -> float:
    if not (math.isfinite(hand) and hand > 0):
        raise EnergyError(f"the hand value {hand:.4g} J is no positive energy, so no error can be taken against it")
    return 100 * abs(measured - hand) / hand


def saving_pct(ours: float, reference: float) -> float:
    if not (math.isfinite(reference) and reference > 0):
        raise EnergyError(f"the reference energy {reference:.4g} J is not positive, so no saving can be taken")
    return 100 * (1 - ours / reference)


def least_saving(pairs: Iterable[tuple[float, float]]) -> float:
    return min(saving_pct(ours, reference) for ours, reference in pairs)


def largest_error(pairs: Iterable[tuple[float, float]]) -> float:
    return max(error_pct(measured, hand) for measured, hand in pairs)


def logged(path: str | Path, names: Sequence[str]) -> dict[str, float]:
    """Positive values that the simulator log prints as `name = value`."""
    path = Path(path)
    if not path.is_file():
        raise EnergyError(f"no simulator log {path}")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        name, equals, text = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        try:
            value = float(text)
        except ValueError:
            raise EnergyError(f"{path} prints {name} as {text.strip()!r}, not a number") from None
        if not (math.isfinite(value) and value > 0):
            raise EnergyError(f"{path} prints {name} as {text.strip()}, not a positive value")
        if name in found and found[name] != value:
            raise EnergyError(f"{path} prints {name} twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise EnergyError(f"{path} prints no {', '.join(missing)}")
    return found

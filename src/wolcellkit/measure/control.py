"""Timing of the 8x8 block's control from one run of the control bench, and the precharge's restore
of one column from one run of the precharge bench.

An edge is a line's crossing of half of vdd, except W's rising edge (10 % to 90 %) and a bitline's
restore (its last rise through RESTORED of vdd). A line is in hold while it lies within HOLD of vdd
of its hold level.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Iterable, Sequence

import numpy as np

from wolcellkit.measure.delay import DelayError, crossings, read_waves

ROWS = COLUMNS = 8
SELECTED = 0
HOLD = 0.1
RESTORED = 0.9
EDGE = (0.1, 0.9)

# row lines and their hold levels as a share of vdd
ROW_LINES = {"w": 1.0, "wb": 0.0, "wl": 0.0, "r": 0.0}
# the control's outputs that rest low between cycles
IDLE = ("pcb", "wen", "sae")

MEASURED = re.compile(r"^\s*(meas_\w+)\s*=\s*(\S+)")


class ControlError(RuntimeError):
    """A run that cannot be measured: a missing or garbled file or column, or an edge that does not
    come, or comes more than once."""


@dataclass(frozen=True)
class Cycle:
    start: float  # s, CLK rising through half of vdd
    end: float  # s, the next rising edge of CLK, or the end of the run
    write: bool

    @property
    def name(self) -> str:
        return "write" if self.write else "read"


def instant(value: float) -> str:
    return f"{value * 1e12:.1f} ps"


def line(name: str, index: int | None = None) -> str:
    return f"v({name})" if index is None else f"v({name}{index})"


def control_columns() -> list[str]:
    names = [line(name) for name in ("clk", "we", *IDLE)]
    names += [line(name, row) for row in range(ROWS) for name in ROW_LINES]
    names += [line(name, column) for column in range(COLUMNS) for name in ("bl", "blb")]
    return names


# reading

def waves(path: str | Path) -> dict[str, np.ndarray]:
    try:
        return read_waves(path)
    except DelayError as error:
        raise ControlError(str(error)) from None


def require(table: dict[str, np.ndarray], names: Iterable[str]) -> None:
    missing = [name for name in names if name not in table]
    if missing:
        raise ControlError(f"the waveforms hold no column {', '.join(missing)}")


def level_at(table: dict[str, np.ndarray], name: str, when: float) -> float:
    time = table["time"]
    if not time[0] <= when <= time[-1]:
        raise ControlError(f"{name} at {instant(when)} lies outside the waveforms ({instant(time[0])} to {instant(time[-1])})")
    return float(np.interp(when, time, table[name]))


def inside(table: dict[str, np.ndarray], name: str, start: float, end: float) -> np.ndarray:
    """The samples of name from start to end, both ends interpolated."""
    time = table["time"]
    middle = table[name][(time > start) & (time < end)]
    return np.concatenate(([level_at(table, name, start)], middle, [level_at(table, name, end)]))


def edges(table: dict[str, np.ndarray], name: str, level: float, direction: str, start: float,
          end: float) -> list[float]:
    return [float(when) for when in crossings(table["time"], table[name], level, direction) if start < when <= end]


def edge(table: dict[str, np.ndarray], name: str, level: float, direction: str, start: float, end: float) -> float:
    """The one crossing of level in direction between start and end; none or more than one fails."""
    found = edges(table, name, level, direction, start, end)
    if len(found) != 1:
        listed = ", ".join(instant(when) for when in found)
        raise ControlError(f"{name} should {direction} through {level:.3g} V once between {instant(start)} and "
                           f"{instant(end)}, and does so {len(found)} times{': ' + listed if found else ''}")
    return found[0]


def rise_time(table: dict[str, np.ndarray], name: str, vdd: float, start: float, end: float) -> float:
    """10 % to 90 % of the one rising edge between start and end: the last rise through 10 % before
    the edge's 50 % point to the first rise through 90 % after it."""
    middle = edge(table, name, vdd / 2, "rise", start, end)
    low = edges(table, name, EDGE[0] * vdd, "rise", start, middle)
    high = edges(table, name, EDGE[1] * vdd, "rise", middle, end)
    if not low or not high:
        raise ControlError(f"{name} does not rise from {EDGE[0]:.0%} to {EDGE[1]:.0%} of vdd around {instant(middle)}")
    return high[0] - low[-1]


# cycles

def cycles(table: dict[str, np.ndarray], vdd: float) -> list[Cycle]:
    """One cycle from each rising edge of CLK to the next, or to the end of the run; WE at the edge
    makes it a write or a read."""
    time = table["time"]
    starts = edges(table, line("clk"), vdd / 2, "rise", float(time[0]), float(time[-1]))
    found = []
    for start, end in zip(starts, starts[1:] + [float(time[-1])]):
        enable = level_at(table, line("we"), start)
        if HOLD * vdd < enable < (1 - HOLD) * vdd:
            raise ControlError(f"WE is {enable:.3f} V at the rising edge of CLK at {instant(start)}, neither high nor low")
        found.append(Cycle(start, end, enable >= (1 - HOLD) * vdd))
    return found


def write_then_read(table: dict[str, np.ndarray], vdd: float) -> tuple[Cycle, Cycle]:
    found = cycles(table, vdd)
    if [cycle.write for cycle in found] != [True, False]:
        names = ", ".join(cycle.name for cycle in found) or "none"
        raise ControlError(f"the run should hold a write cycle and then a read cycle, and holds {names}")
    return found[0], found[1]


def write_timing(table: dict[str, np.ndarray], cycle: Cycle, vdd: float, row: int = SELECTED) -> dict[str, float]:
    half = vdd / 2

    def at(name: str, direction: str) -> float:
        return edge(table, name, half, direction, cycle.start, cycle.end)

    off, on = at(line("pcb"), "rise"), at(line("pcb"), "fall")
    cut, back = at(line("w", row), "fall"), at(line("w", row), "rise")
    cut_wb, back_wb = at(line("wb", row), "rise"), at(line("wb", row), "fall")
    opened = (at(line("wl", row), "rise"), at(line("r", row), "rise"))
    closed = (at(line("wl", row), "fall"), at(line("r", row), "fall"))
    at(line("wen"), "rise")
    driven = at(line("wen"), "fall")
    return {
        "pre": cut - off,
        "lead": min(opened) - max(cut, cut_wb),
        "restore": back_wb - max(opened),
        "wlag": back - back_wb,
        "wedge": rise_time(table, line("w", row), vdd, cycle.start, cycle.end),
        "close": min(closed) - back,
        "pcon": on - max(closed),
        "drive": driven - back,
        "overlap": on - driven,
    }


def read_timing(table: dict[str, np.ndarray], cycle: Cycle, vdd: float, row: int = SELECTED) -> dict[str, float]:
    half = vdd / 2

    def at(name: str, direction: str) -> float:
        return edge(table, name, half, direction, cycle.start, cycle.end)

    at(line("pcb"), "rise")
    on = at(line("pcb"), "fall")
    opened, closed = at(line("r", row), "rise"), at(line("r", row), "fall")
    at(line("sae"), "rise")
    sensed = at(line("sae"), "fall")
    return {"sense": sensed - opened, "pcon": on - closed}


def restored(table: dict[str, np.ndarray], names: Sequence[str], vdd: float, start: float, end: float) -> float | None:
    """The instant from which every line of names stays above RESTORED of vdd up to end: the latest
    last rise through it among the lines that were below it after start, or None if none was. A
    line still below it at end fails."""
    level = RESTORED * vdd
    latest = None
    for name in names:
        if level_at(table, name, end) < level:
            raise ControlError(f"{name} is at {level_at(table, name, end):.3f} V at {instant(end)}, "
                               f"still below {RESTORED:.0%} of vdd")
        if np.min(inside(table, name, start, end)) >= level:
            continue
        back = edges(table, name, level, "rise", start, end)[-1]
        latest = back if latest is None else max(latest, back)
    return latest


def cycle_time(table: dict[str, np.ndarray], cycle: Cycle, vdd: float) -> float:
    """From CLK rising to the later of PCB falling and every bitline back above RESTORED of vdd."""
    on = edge(table, line("pcb"), vdd / 2, "fall", cycle.start, cycle.end)
    bitlines = [line(name, column) for column in range(COLUMNS) for name in ("bl", "blb")]
    back = restored(table, bitlines, vdd, cycle.start, cycle.end)
    return (on if back is None else max(on, back)) - cycle.start


def out_of_hold(table: dict[str, np.ndarray], name: str, hold: float, vdd: float, start: float,
                end: float | None = None) -> float | None:
    """The largest departure of name from hold (V) at start, or from start to end, when it exceeds
    HOLD of vdd; None while it stays within."""
    values = inside(table, name, start, end) if end is not None else np.array([level_at(table, name, start)])
    worst = float(np.max(np.abs(values - hold)))
    return worst if worst > HOLD * vdd else None


def hold_errors(table: dict[str, np.ndarray], found: Sequence[Cycle], vdd: float) -> list[str]:
    """Every line out of hold: each row's lines and the control's idle outputs at the end of each
    cycle, the lines that a cycle leaves idle through it (SAE in a write; the selected row's W, WB
    and WL and WEN in a read), and every line of the rows not selected over the whole run."""
    errors = []
    for cycle in found:
        lines = [(line(name, row), level) for row in range(ROWS) for name, level in ROW_LINES.items()]
        lines += [(line(name), 0.0) for name in IDLE]
        for name, level in lines:
            worst = out_of_hold(table, name, level * vdd, vdd, cycle.end)
            if worst is not None:
                errors.append(f"{name} lies {worst:.3f} V from hold at the end of the {cycle.name} cycle ({instant(cycle.end)})")

        idle = [(line("sae"), 0.0)] if cycle.write else [
            (line(name, SELECTED), ROW_LINES[name]) for name in ("w", "wb", "wl")] + [(line("wen"), 0.0)]
        for name, level in idle:
            worst = out_of_hold(table, name, level * vdd, vdd, cycle.start, cycle.end)
            if worst is not None:
                errors.append(f"{name} leaves hold by {worst:.3f} V in the {cycle.name} cycle from {instant(cycle.start)}")

    time = table["time"]
    for row in range(ROWS):
        if row == SELECTED:
            continue
        for name, level in ROW_LINES.items():
            worst = out_of_hold(table, line(name, row), level * vdd, vdd, float(time[0]), float(time[-1]))
            if worst is not None:
                errors.append(f"{line(name, row)} of a row not selected leaves hold by {worst:.3f} V")
    return errors


def control_figures(table: dict[str, np.ndarray], vdd: float) -> tuple[dict[str, float], list[str]]:
    """The figures in s, each the worst over the cycles where both hold it, and the hold errors."""
    require(table, control_columns())
    write, read = write_then_read(table, vdd)
    written, sensed = write_timing(table, write, vdd), read_timing(table, read, vdd)
    figures = dict(written)
    figures["pcon"] = min(written["pcon"], sensed["pcon"])
    figures["sense"] = sensed["sense"]
    figures["cycle"] = max(cycle_time(table, write, vdd), cycle_time(table, read, vdd))
    return figures, hold_errors(table, (write, read), vdd)


# the simulator's own measures

def measured(path: str | Path, names: Sequence[str]) -> dict[str, float]:
    """The values that the simulator log prints as `meas_NAME = value` for each of names."""
    path = Path(path)
    if not path.is_file():
        raise ControlError(f"no simulator log {path}")
    found = {}
    for text in path.read_text(errors="replace").splitlines():
        match = MEASURED.match(text)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ControlError(f"{path} prints {match[1]} as {match[2]!r}, which is no number")
        if match[1] in found and found[match[1]] != value:
            raise ControlError(f"{path} prints {match[1]} twice, as {found[match[1]]:g} and {value:g}")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ControlError(f"{path} prints no {', '.join(missing)}, so the cross-check cannot run")
    return found


def largest_gap(ours: dict[str, float], theirs: dict[str, float], names: Sequence[str], agree: float) -> float:
    """The largest difference between ours[name] and theirs[f"meas_{name}"]; one above agree fails."""
    gaps = {name: abs(ours[name] - theirs[f"meas_{name}"]) for name in names}
    for name, gap in gaps.items():
        if gap > agree:
            raise ControlError(f"{name} is {instant(ours[name])} by the post script and {instant(theirs[f'meas_{name}'])} "
                               f"by the simulator's meas_{name}, {gap * 1e12:.3f} ps apart "
                               f"(at most {agree * 1e12:g} ps), so the run is void")
    return max(gaps.values())


# precharge

@dataclass(frozen=True)
class Restore:
    driven: str  # the bitline that the driver pulled low
    trigger: float  # s, PCB falling through half of vdd
    end: float  # s, PCB about to rise again
    low: float  # s, the driven line's last rise through LOWER of vdd
    restored: float  # s, the driven line's last rise through RESTORED of vdd
    high: float  # s, the driven line's last rise through SETTLED of vdd
    equal: float  # V, |BL - BLB| as the later line rises through RESTORED of vdd

    @property
    def delay(self) -> float:
        return self.restored - self.trigger


PRECHARGE_COLUMNS = ("v(pcb)", "v(wen)", "v(bl)", "v(blb)", "i(vpinbl)", "i(vpinblb)", "i(vsensebl)", "i(vsenseblb)")
BITLINES = ("v(bl)", "v(blb)")
PINS = ("i(vpinbl)", "i(vpinblb)")
SINKS = ("i(vsensebl)", "i(vsenseblb)")
# the bitline that each write drives low: a write 0 pulls BL and a write 1 pulls BLB
DRIVEN = ("v(bl)", "v(blb)")
# The charge check spans the driven line's rise from LOWER to SETTLED of vdd, and each sink the same
# span of its line's fall. The span runs past RESTORED because the read output's input follows the
# fast restore late, and the charge that it draws after the 90 % point would be left out.
LOWER = 0.1
SETTLED = 0.99


def restore_windows(table: dict[str, np.ndarray], vdd: float) -> list[Restore]:
    """Each write's restore, from PCB's first fall after WEN falls to the driven line back above
    RESTORED of vdd. The writes must drive BL and then BLB, and both lines must be restored before
    PCB rises again."""
    time = table["time"]
    begin, finish = float(time[0]), float(time[-1])
    offs = edges(table, "v(wen)", vdd / 2, "fall", begin, finish)
    if len(offs) != len(DRIVEN):
        raise ControlError(f"WEN should fall {len(DRIVEN)} times, once after each write, and falls {len(offs)} times")
    found = []
    for driven, off in zip(DRIVEN, offs):
        low = {name: level_at(table, name, off) for name in BITLINES}
        if low[driven] > HOLD * vdd or min(low, key=low.get) != driven:
            levels = ", ".join(f"{name} {value:.3f} V" for name, value in low.items())
            raise ControlError(f"as WEN falls at {instant(off)} the driver should hold {driven} low, and the lines "
                               f"stand at {levels}")
        falls = edges(table, "v(pcb)", vdd / 2, "fall", off, finish)
        if not falls:
            raise ControlError(f"PCB does not fall after WEN falls at {instant(off)}")
        trigger = falls[0]
        rises = edges(table, "v(pcb)", vdd / 2, "rise", trigger, finish)
        end = rises[0] if rises else finish
        later = trigger
        for name in BITLINES:
            if level_at(table, name, end) < RESTORED * vdd:
                raise ControlError(f"{name} is at {level_at(table, name, end):.3f} V at {instant(end)}, still below "
                                   f"{RESTORED:.0%} of vdd as the precharge turns off again")
            passes = edges(table, name, RESTORED * vdd, "rise", off, end)
            if passes:
                later = max(later, passes[-1])
        restored = edges(table, driven, RESTORED * vdd, "rise", trigger, end)
        starts = edges(table, driven, LOWER * vdd, "rise", off, restored[-1]) if restored else []
        settled = edges(table, driven, SETTLED * vdd, "rise", restored[-1], end) if restored else []
        if not restored or not starts or not settled:
            raise ControlError(f"{driven} does not rise from {LOWER:.0%} through {RESTORED:.0%} to {SETTLED:.0%} of "
                               f"vdd after PCB falls at {instant(trigger)}")
        equal = abs(level_at(table, "v(bl)", later) - level_at(table, "v(blb)", later))
        found.append(Restore(driven, trigger, end, starts[-1], restored[-1], settled[-1], equal))
    return found


def integral(table: dict[str, np.ndarray], name: str, start: float, end: float) -> float:
    time = table["time"]
    if not time[0] <= start < end <= time[-1]:
        raise ControlError(f"the window from {instant(start)} to {instant(end)} does not lie inside the waveforms")
    points = np.concatenate(([start], time[(time > start) & (time < end)], [end]))
    values = np.interp(points, time, table[name])
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def delivered(table: dict[str, np.ndarray], start: float, end: float) -> float:
    """Charge that the precharge delivers into both bitlines from start to end."""
    return sum(integral(table, pin, start, end) for pin in PINS)


def drops(table: dict[str, np.ndarray], start: float, end: float) -> tuple[float, float]:
    return tuple(level_at(table, name, start) - level_at(table, name, end) for name in BITLINES)


def sink_capacitances(table: dict[str, np.ndarray], vdd: float) -> tuple[float, float]:
    """Capacitance in F of BL and of BLB outside the precharge, from two sinks that drain BL and
    then BLB while the other line floats. Over the drained line's fall from SETTLED to LOWER of
    vdd, the sink's charge less what the precharge's pins deliver meanwhile is C_BL x dV_BL +
    C_BLB x dV_BLB, and the two sinks solve the pair."""
    time = table["time"]
    rows = []
    for name, sink in zip(BITLINES, SINKS):
        current = table[sink]
        if not np.max(current) > 0:
            raise ControlError(f"{sink} carries no sink current")
        on = np.flatnonzero(current > 0.5 * np.max(current))
        first, last = float(time[on[0]]), float(time[on[-1]])
        upper = edges(table, name, SETTLED * vdd, "fall", first, last)
        lower = edges(table, name, LOWER * vdd, "fall", upper[0], last) if upper else []
        if not upper or not lower:
            raise ControlError(f"{name} does not fall from {SETTLED:.0%} to {LOWER:.0%} of vdd while its sink runs "
                               f"from {instant(first)} to {instant(last)}")
        start, end = upper[0], lower[0]
        rows.append((integral(table, sink, start, end) - delivered(table, start, end), *drops(table, start, end)))

    (q1, a1, b1), (q2, a2, b2) = rows
    determinant = a1 * b2 - a2 * b1
    if not abs(determinant) > 0.1 * abs(a1 * b2):
        raise ControlError("the two sinks moved both bitlines alike, so their capacitances cannot be told apart")
    found = ((q1 * b2 - q2 * b1) / determinant, (a1 * q2 - a2 * q1) / determinant)
    for name, value in zip(("BL", "BLB"), found):
        if not value > 0:
            raise ControlError(f"the sinks give {name} a capacitance of {value * 1e15:.3f} fF, which is not positive")
    return found


def restore_charge(table: dict[str, np.ndarray], restore: Restore,
                   capacitance: tuple[float, float]) -> tuple[float, float]:
    """The charge that the precharge delivers while the driven line rises from LOWER to SETTLED of
    vdd, and the hand value C_BL x dV_BL + C_BLB x dV_BLB over the same span."""
    charge = delivered(table, restore.low, restore.high)
    hand = -sum(c * drop for c, drop in zip(capacitance, drops(table, restore.low, restore.high)))
    return charge, hand


def error_pct(measured_value: float, hand: float) -> float:
    if not (math.isfinite(hand) and hand > 0):
        raise ControlError(f"the hand charge {hand * 1e15:.3f} fC is not positive, so no error can be taken against it")
    return 100 * abs(measured_value - hand) / hand


def precharge_figures(table: dict[str, np.ndarray], vdd: float) -> dict[str, float]:
    """restore in s and equal in V, each the worse of the two writes, the capacitances in F, and the
    charges of each write with the worse error in %."""
    require(table, PRECHARGE_COLUMNS)
    found = restore_windows(table, vdd)
    capacitance = sink_capacitances(table, vdd)
    figures = {"restore": max(restore.delay for restore in found), "equal": max(restore.equal for restore in found),
               "cbl": capacitance[0], "cblb": capacitance[1]}
    errors = []
    for write, restore in enumerate(found):
        charge, hand = restore_charge(table, restore, capacitance)
        figures[f"restore{write}"] = restore.delay
        figures[f"charge{write}"] = charge
        figures[f"hand{write}"] = hand
        errors.append(error_pct(charge, hand))
    figures["charge_error"] = max(errors)
    return figures

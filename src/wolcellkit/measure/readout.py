"""Decision time, margin to the sensing instant, read errors and DOUT's hold of the read output, from
the run of benches/readout.sp, where sram_control times the read."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wolcellkit.measure.delay import DelayError, crossing, last_crossing, value_at
from wolcellkit.measure.read import BenchError, read_table

# stored value of each column: its BLB, the sense inverter's output and DOUT
COLUMNS = {1: ("v(blb1)", "v(xro1.sn)", "v(dout1)"), 0: ("v(blb0)", "v(xro0.sn)", "v(dout0)")}
SINK = ("v(blbs)", "i(vsink)")
NAMES = ("time", "v(r0)", "v(sae)", "v(pcb)") + COLUMNS[1] + COLUMNS[0] + SINK + ("i(vref)",)

# DOUT lies within this share of vdd of its rail
BAND = 0.1
# BLB of the column storing 1 must come back to this share of vdd after the precharge returns
RESTORED = 0.9
# the sink times BLB from this far below its level at the read's start down to the decision level
CLEARANCE = 0.1
# the hand estimate of the decision time may be short of the measured one by up to LONGER times, and
# long by up to SHORTER times: the estimate leaves out R's rise and the cell current's fall with BLB
LONGER = 1.6
SHORTER = 1.25


class ReadoutError(DelayError):
    """A run file that cannot be read, or a read from which no figure can be taken."""


@dataclass(frozen=True)
class Events:
    off: float  # s, the precharge turns off (PCB rises through vdd/2)
    read: float  # R of row 0 rises
    sense: float  # SAE rises
    latch: float  # SAE falls, the sensing instant
    restore: float  # the precharge turns back on
    restored: float  # BLB of the column storing 1 back at RESTORED of vdd


@dataclass(frozen=True)
class Decision:
    read: float  # s, R rises
    decided: float  # the sense inverter's output passes vdd/2 for the last time ahead of the latch
    latch: float

    @property
    def time(self) -> float:
        return self.decided - self.read

    @property
    def margin(self) -> float:
        return self.latch - self.decided


@dataclass(frozen=True)
class Estimate:
    capacitance: float  # F, BLB from the sink
    current: float  # A, the read current at the decision
    start: float  # V, BLB as R rises
    level: float  # V, BLB at the decision
    time: float  # s

    @property
    def swing(self) -> float:
        return self.start - self.level


def read_run(path: str | Path) -> dict[str, np.ndarray]:
    try:
        waves = read_table(path, NAMES)
    except BenchError as error:
        raise ReadoutError(str(error)) from None
    if len(waves["time"]) < 2 or np.any(np.diff(waves["time"]) <= 0):
        raise ReadoutError(f"{path}: time does not increase from row to row")
    return waves


def edge(waves, name: str, direction: str, after: float, vdd: float) -> float:
    """The first crossing of vdd/2 by the named line after `after`."""
    try:
        return crossing(waves["time"], waves[name], vdd / 2, direction, after)
    except DelayError as error:
        raise ReadoutError(f"{name[2:-1].upper()}: {error}") from None


def events(waves: dict[str, np.ndarray], vdd: float) -> Events:
    """The control's edges, which must come in the block's order, and BLB's restore after them."""
    start = waves["time"][0]
    off = edge(waves, "v(pcb)", "rise", start, vdd)
    read = edge(waves, "v(r0)", "rise", start, vdd)
    sense = edge(waves, "v(sae)", "rise", start, vdd)
    latch = edge(waves, "v(sae)", "fall", sense, vdd)
    restore = edge(waves, "v(pcb)", "fall", off, vdd)
    if not (off < read < latch and sense < latch < restore):
        raise ReadoutError(f"the precharge turns off at {off * 1e12:.1f} ps, R rises at {read * 1e12:.1f} ps, SAE "
                           f"is high from {sense * 1e12:.1f} to {latch * 1e12:.1f} ps and the precharge returns at "
                           f"{restore * 1e12:.1f} ps, out of order")
    try:
        restored = crossing(waves["time"], waves[COLUMNS[1][0]], RESTORED * vdd, "rise", restore)
    except DelayError:
        raise ReadoutError(f"the run ends before the precharge brings BLB of the column storing 1 back to "
                           f"{RESTORED:.0%} of vdd, so DOUT is not watched through the restore") from None
    return Events(off, read, sense, latch, restore, restored)


def check_start(waves, value: int, timing: Events, vdd: float) -> None:
    """As R rises, the sense inverter's output must be low (BLB precharged), and DOUT must hold the
    opposite of the value to be read as SAE rises, so that a latch that never opens shows as an
    error."""
    time, _, sensed, dout = (waves["time"], *(waves[name] for name in COLUMNS[value]))
    early = value_at(time, sensed, timing.read)
    if early >= vdd / 2:
        raise ReadoutError(f"the sense inverter's output of the column storing {value} is {early:.3f} V as R "
                           f"rises, so BLB was not precharged")
    start = value_at(time, dout, timing.sense)
    opposite = vdd * (1 - value)
    if abs(start - opposite) > BAND * vdd:
        raise ReadoutError(f"DOUT of the column storing {value} is {start:.3f} V as SAE rises, not the opposite "
                           f"of the value read, so a latch that never opens would pass")


def decision(waves, timing: Events, vdd: float) -> Decision:
    """R rising to the sense inverter's output rising through vdd/2 on the column storing 1. The
    last crossing ahead of the latch is taken, so that a kick that sags back is not; an output still
    low at the latch is timed at its first crossing after it, which makes the margin negative."""
    time, sensed, half = waves["time"], waves[COLUMNS[1][1]], vdd / 2
    if value_at(time, sensed, timing.latch) > half:
        decided = last_crossing(time, sensed, half, "rise", timing.read, timing.latch)
    else:
        decided = edge(waves, COLUMNS[1][1], "rise", timing.latch, vdd)
    return Decision(timing.read, decided, timing.latch)


def window(time: np.ndarray, values: np.ndarray, after: float) -> np.ndarray:
    """The samples from `after` to the end, with the value at `after` itself."""
    return np.concatenate(([value_at(time, values, after)], values[time > after]))


def excursion(waves, value: int, after: float, vdd: float) -> float:
    """DOUT's largest distance from the stored value's rail after `after`."""
    dout = window(waves["time"], waves[COLUMNS[value][2]], after)
    return float(np.max(np.abs(dout - value * vdd)))


def wrong(waves, value: int, after: float, vdd: float) -> bool:
    return excursion(waves, value, after, vdd) > BAND * vdd


def errors(waves, after: float, vdd: float) -> int:
    return sum(wrong(waves, value, after, vdd) for value in COLUMNS)


def hold(waves, after: float, vdd: float) -> float:
    return max(excursion(waves, value, after, vdd) for value in COLUMNS)


def sink_capacitance(waves, high: float, low: float) -> float:
    """BLB's capacitance from the copy of the column storing 1: the charge that the sink draws while
    BLB falls from high to low, over high - low."""
    time, blb, current = waves["time"], waves[SINK[0]], waves[SINK[1]]
    if not high > low:
        raise ReadoutError(f"the sink's levels {high:.3f} V and {low:.3f} V are in the wrong order")
    peak = float(np.max(current))
    if peak <= 0:
        raise ReadoutError("the sink draws no current")
    begins = time[np.flatnonzero(current > 0.5 * peak)[0]]
    try:
        upper = crossing(time, blb, high, "fall", begins)
        lower = crossing(time, blb, low, "fall", upper)
    except DelayError as error:
        raise ReadoutError(f"the sink does not take BLB from {high:.3f} V to {low:.3f} V: {error}") from None
    if value_at(time, current, lower) < 0.5 * peak:
        raise ReadoutError(f"BLB reaches {low:.3f} V only at {lower * 1e12:.1f} ps, after the sink stops")
    inside = (time > upper) & (time < lower)
    span = np.concatenate(([upper], time[inside], [lower]))
    drawn = np.concatenate(([value_at(time, current, upper)], current[inside], [value_at(time, current, lower)]))
    return float(np.trapezoid(drawn, span)) / (high - low)


def estimate(waves, measured: Decision) -> Estimate:
    """The decision time from BLB's capacitance and the read current: C x (BLB's fall to the
    decision) / I, with I the reference cell's current from its BLB held at vdd at the decision."""
    time, blb = waves["time"], waves[COLUMNS[1][0]]
    start, level = value_at(time, blb, measured.read), value_at(time, blb, measured.decided)
    current = -value_at(time, waves["i(vref)"], measured.decided)
    if not current > 0:
        raise ReadoutError(f"the reference cell draws {current * 1e6:.2f} uA at the decision")
    capacitance = sink_capacitance(waves, start - CLEARANCE, level)
    return Estimate(capacitance, current, start, level, capacitance * (start - level) / current)


def check_estimate(measured: float, hand: float) -> float:
    """measured / hand, which must lie from 1 / SHORTER to LONGER."""
    if not (hand > 0 and measured > 0):
        raise ReadoutError(f"decision {measured * 1e12:.1f} ps against an estimate of {hand * 1e12:.1f} ps")
    ratio = measured / hand
    if not 1 / SHORTER <= ratio <= LONGER:
        raise ReadoutError(f"the decision takes {measured * 1e12:.1f} ps, {ratio:.2f} times the hand estimate of "
                           f"{hand * 1e12:.1f} ps (from {1 / SHORTER:.2f} to {LONGER:.2f} expected)")
    return ratio

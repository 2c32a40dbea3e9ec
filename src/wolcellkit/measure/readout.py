"""Decision time, read errors and DOUT's hold of the read output, from the run of benches/readout.sp."""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wolcellkit.measure.delay import DelayError, crossing, value_at
from wolcellkit.measure.read import BenchError, read_table

# stored value of each column: its BLB, the sense inverter's output and DOUT
COLUMNS = {1: ("v(blb1)", "v(xro1.sn)", "v(dout1)"), 0: ("v(blb0)", "v(xro0.sn)", "v(dout0)")}
NAMES = ("time", "v(r0)", "v(sae)", "v(pcb)") + COLUMNS[1] + COLUMNS[0] + ("i(vsink)", "i(vref)")

# DOUT lies within this share of vdd of its rail
MARGIN = 0.1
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
    read: float  # s, R rises through vdd/2
    sense: float  # SAE rises
    latch: float  # SAE falls
    restore: float  # the precharge turns back on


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


def events(waves: dict[str, np.ndarray], vdd: float) -> Events:
    """The control's edges, which must come in the deck's order."""
    time, half = waves["time"], vdd / 2
    read = crossing(time, waves["v(r0)"], half, "rise", time[0])
    sense = crossing(time, waves["v(sae)"], half, "rise", time[0])
    latch = crossing(time, waves["v(sae)"], half, "fall", sense)
    restore = crossing(time, waves["v(pcb)"], half, "fall", latch)
    if not read < sense < latch < restore:
        raise ReadoutError(f"R rises at {read * 1e12:.1f} ps, SAE from {sense * 1e12:.1f} to {latch * 1e12:.1f} ps and "
                           f"the precharge returns at {restore * 1e12:.1f} ps, out of order")
    return Events(read, sense, latch, restore)


def check_start(waves, value: int, when: float, vdd: float) -> None:
    """DOUT must hold the opposite of the value to be read as SAE rises, so that a latch that never
    opens shows as an error."""
    dout = value_at(waves["time"], waves[COLUMNS[value][2]], when)
    opposite = vdd * (1 - value)
    if abs(dout - opposite) > MARGIN * vdd:
        raise ReadoutError(f"DOUT of the column storing {value} is {dout:.3f} V as SAE rises, not the opposite "
                           f"of the value read, so a latch that never opens would pass")


def decision(waves, timing: Events, vdd: float) -> float:
    """R rising to the sense inverter's output rising through vdd/2, on the column storing 1."""
    sensed = crossing(waves["time"], waves[COLUMNS[1][1]], vdd / 2, "rise", timing.read)
    return sensed - timing.read


def window(time: np.ndarray, values: np.ndarray, after: float) -> np.ndarray:
    """The samples from `after` to the end, with the value at `after` itself."""
    return np.concatenate(([value_at(time, values, after)], values[time > after]))


def excursion(waves, value: int, after: float, vdd: float) -> float:
    """DOUT's largest distance from the stored value's rail after `after`."""
    dout = window(waves["time"], waves[COLUMNS[value][2]], after)
    return float(np.max(np.abs(dout - value * vdd)))


def wrong(waves, value: int, after: float, vdd: float) -> bool:
    return excursion(waves, value, after, vdd) > MARGIN * vdd


def errors(waves, after: float, vdd: float) -> int:
    return sum(wrong(waves, value, after, vdd) for value in COLUMNS)


def hold(waves, after: float, vdd: float) -> float:
    return max(excursion(waves, value, after, vdd) for value in COLUMNS)


def sink_capacitance(waves, high: float, low: float, after: float) -> float:
    """BLB's capacitance on column 1 from the current sink after `after`: the charge drawn while BLB
    falls from high to low, over high - low."""
    time, blb, current = waves["time"], waves[COLUMNS[1][0]], waves["i(vsink)"]
    if not high > low:
        raise ReadoutError(f"the sink's levels {high:.3f} V and {low:.3f} V are in the wrong order")
    late = time > after
    if not np.any(late) or np.max(current[late]) <= 0:
        raise ReadoutError("no sink current after the read")
    sinking = late & (current > 0.5 * np.max(current[late]))
    begins = time[np.flatnonzero(sinking)[0]]
    try:
        upper = crossing(time, blb, high, "fall", begins)
        lower = crossing(time, blb, low, "fall", upper)
    except DelayError as error:
        raise ReadoutError(f"the sink does not take BLB from {high:.3f} V to {low:.3f} V: {error}") from None
    if value_at(time, current, lower) < 0.5 * np.max(current[late]):
        raise ReadoutError(f"BLB reaches {low:.3f} V only at {lower * 1e12:.1f} ps, after the sink stops")
    inside = (time > upper) & (time < lower)
    span = np.concatenate(([upper], time[inside], [lower]))
    drawn = np.concatenate(([value_at(time, current, upper)], current[inside], [value_at(time, current, lower)]))
    return float(np.trapezoid(drawn, span)) / (high - low)


def estimate(waves, timing: Events, measured: float, vdd: float) -> Estimate:
    """The decision time from BLB's capacitance and the read current: C x (BLB's fall to the
    decision) / I, with I the ninth cell's current from its BLB held at vdd at the decision."""
    time, blb = waves["time"], waves[COLUMNS[1][0]]
    decided = timing.read + measured
    start, level = value_at(time, blb, timing.read), value_at(time, blb, decided)
    current = -value_at(time, waves["i(vref)"], decided)
    if not current > 0:
        raise ReadoutError(f"the reference cell draws {current * 1e6:.2f} uA at the decision")
    capacitance = sink_capacitance(waves, start - CLEARANCE, level, timing.restore)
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

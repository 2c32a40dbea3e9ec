"""The pattern test of the 8x8 block: its cycles, and the bits read wrong in one run's waveforms.

A read's DOUT is sampled just before the rising edge of CLK that follows the read cycle, and every
cell's Q just before the edge that ends each cycle. A level at or above HIGH of vdd is a 1, at or
below LOW a 0. A level between them is neither and counts as wrong.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from wolcellkit.measure.delay import DelayError, read_waves, value_at

ROWS = COLUMNS = 8
HIGH = 0.8
LOW = 0.2


class PatternError(RuntimeError):
    """A run whose bits cannot be counted: a missing or garbled file, a missing column, or a sample
    time outside the waveforms."""


@dataclass(frozen=True)
class Cycle:
    index: int
    write: bool
    row: int
    word: tuple[int, ...] | None  # the word written; None on a read


@dataclass(frozen=True)
class Timing:
    start: float  # s, the first rising edge of CLK
    period: float  # s
    before: float  # s, how long before the next rising edge a cycle's result is sampled

    def edge(self, index: int) -> float:
        return self.start + index * self.period

    def sample(self, cycle: int) -> float:
        return self.edge(cycle + 1) - self.before


@dataclass(frozen=True)
class Miss:
    cycle: int
    row: int
    column: int
    expected: int
    level: float  # V


@dataclass(frozen=True)
class Count:
    reads: tuple[Miss, ...]  # DOUT bits read wrong
    stored: tuple[Miss, ...]  # cells not holding what the array should hold at the end of a cycle
    predicted: tuple[Miss, ...]  # read bits whose cell held the wrong value as the read started

    @property
    def errors(self) -> int:
        return len(self.reads)

    def agree(self) -> bool:
        return {(m.cycle, m.column) for m in self.reads} == {(m.cycle, m.column) for m in self.predicted}


def checkerboard(row: int, cols: int = COLUMNS) -> tuple[int, ...]:
    """Row r's word, DIN0 first: 01010101 on even rows, 10101010 on odd ones."""
    return tuple((row + column) % 2 for column in range(cols))


def inverse(word: Sequence[int]) -> tuple[int, ...]:
    return tuple(1 - bit for bit in word)


def schedule(rows: int = ROWS, cols: int = COLUMNS) -> list[Cycle]:
    """Write the checkerboard into every row, read every row, then the same with the inverse."""
    found: list[Cycle] = []
    for flipped in (False, True):
        for row in range(rows):
            word = checkerboard(row, cols)
            found.append(Cycle(len(found), True, row, inverse(word) if flipped else word))
        for row in range(rows):
            found.append(Cycle(len(found), False, row, None))
    return found


def initial(cycles: Sequence[Cycle], rows: int = ROWS, cols: int = COLUMNS) -> list[tuple[int, ...]]:
    """Each row storing the inverse of its first write, so that every write flips every cell."""
    state = [inverse(checkerboard(row, cols)) for row in range(rows)]
    first = {}
    for cycle in cycles:
        if cycle.write and cycle.row not in first:
            first[cycle.row] = cycle.word
    for row, word in first.items():
        state[row] = inverse(word)
    return state


def states(cycles: Sequence[Cycle], start: Sequence[tuple[int, ...]]) -> list[list[tuple[int, ...]]]:
    """The array's expected state at the end of each cycle."""
    state = list(start)
    found = []
    for cycle in cycles:
        if cycle.write:
            if not 0 <= cycle.row < len(state) or len(cycle.word) != len(state[cycle.row]):
                raise PatternError(f"cycle {cycle.index} writes a word that does not fit row {cycle.row}")
            state[cycle.row] = tuple(cycle.word)
        found.append(list(state))
    return found


def bit(level: float, vdd: float) -> int | None:
    if level >= HIGH * vdd:
        return 1
    if level <= LOW * vdd:
        return 0
    return None


def dout(column: int) -> str:
    return f"dout{column}"


def q(row: int, column: int) -> str:
    return f"q_r{row}c{column}"


def waves(path: str | Path, names: Sequence[str]) -> dict[str, np.ndarray]:
    try:
        table = read_waves(path)
    except DelayError as error:
        raise PatternError(str(error)) from None
    missing = [name for name in names if name not in table]
    if missing:
        raise PatternError(f"{path} holds no column {', '.join(missing)}")
    return table


def level(table: dict[str, np.ndarray], name: str, when: float) -> float:
    try:
        return value_at(table["time"], table[name], when)
    except DelayError as error:
        raise PatternError(f"{name}: {error}") from None


def count(path: str | Path, cycles: Sequence[Cycle], timing: Timing, vdd: float,
          start: Sequence[tuple[int, ...]] | None = None) -> Count:
    """DOUT of every read against what was written, and, as a second method, every cell's Q at
    the end of every cycle against the array's expected state."""
    if not cycles:
        raise PatternError("no cycles to count")
    rows = len(start) if start is not None else ROWS
    cols = len(start[0]) if start is not None else COLUMNS
    start = list(start) if start is not None else initial(cycles, rows, cols)
    names = [dout(column) for column in range(cols)]
    names += [q(row, column) for row in range(rows) for column in range(cols)]
    table = waves(path, names)
    expected = states(cycles, start)

    # DOUT of each read
    reads = []
    for cycle in cycles:
        if cycle.write:
            continue
        word = expected[cycle.index][cycle.row]
        for column in range(cols):
            found = level(table, dout(column), timing.sample(cycle.index))
            if bit(found, vdd) != word[column]:
                reads.append(Miss(cycle.index, cycle.row, column, word[column], found))

    # every cell at the end of every cycle, so that a read that flips a cell is seen as well
    stored = []
    held = {(row, column): (start[row][column], float("nan")) for row in range(rows) for column in range(cols)}
    before = []
    for cycle in cycles:
        before.append(dict(held))
        for row in range(rows):
            for column in range(cols):
                found = level(table, q(row, column), timing.sample(cycle.index))
                held[row, column] = (bit(found, vdd), found)
                if held[row, column][0] != expected[cycle.index][row][column]:
                    stored.append(Miss(cycle.index, row, column, expected[cycle.index][row][column], found))

    # what each read would return if DOUT followed the cells' state as the read starts
    predicted = []
    for cycle in cycles:
        if cycle.write:
            continue
        word = expected[cycle.index][cycle.row]
        for column in range(cols):
            value, found = before[cycle.index][cycle.row, column]
            if value != word[column]:
                predicted.append(Miss(cycle.index, cycle.row, column, word[column], found))
    return Count(tuple(reads), tuple(stored), tuple(predicted))


def timepoints(path: str | Path) -> int:
    try:
        return len(read_waves(path)["time"])
    except DelayError as error:
        raise PatternError(str(error)) from None

from __future__ import annotations

import math
from pathlib import Path

import numpy as np

# the slope window, below the precharge level
SLOPE_START = 0.010
SLOPE_STOP = 0.040


class BenchError(RuntimeError):
    """A data file that cannot be read, or a figure that cannot be taken from it."""


class LostValue(BenchError):
    """A cell whose storage nodes no longer hold the value it was set to."""


def check_stored(cell: str, value: int, q, qb, vdd: float) -> None:
    """Refuses a cell set to value (1 for Q high) whose high node has fallen to vdd/2 or whose low
    node has risen to it, at any sample of q and qb."""
    q, qb = np.atleast_1d(np.asarray(q, dtype=float)), np.atleast_1d(np.asarray(qb, dtype=float))
    high, low = (q, qb) if value else (qb, q)
    if not (np.all(high > vdd / 2) and np.all(low < vdd / 2)):
        worst_q = float(q.min() if value else q.max())
        worst_qb = float(qb.max() if value else qb.min())
        raise LostValue(f"{cell} lost its stored {value} (Q {worst_q * 1000:.1f} mV, QB {worst_qb * 1000:.1f} mV)")


def read_table(path: str | Path, names: tuple[str, ...], rows: int | None = None) -> dict[str, np.ndarray]:
    """The named columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.
    Names are compared in lower case; rows, when given, is the exact row count. Lines starting
    with # ahead of the header are skipped (a fixture's provenance)."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no data file {path}")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} is not a text file: {error}") from error
    while lines and lines[0].lstrip().startswith("#"):
        lines.pop(0)
    header = [name.lower() for name in lines[0].split()] if lines else []
    if not header:
        raise BenchError(f"{path} has no header line naming its columns")
    rows_text = [line for line in lines[1:] if line.strip()]
    if not rows_text:
        raise BenchError(f"{path} holds no rows")
    try:
        table = np.loadtxt(rows_text, ndmin=2, comments=None)
    except ValueError as error:
        raise BenchError(f"{path} cannot be read as a table of numbers: {error}") from error
    if table.shape[1] != len(header):
        raise BenchError(f"{path} holds {table.shape[1]} columns under {len(header)} names")
    if rows is not None and table.shape[0] != rows:
        raise BenchError(f"{path} holds {table.shape[0]} rows, {rows} expected")
    found = {}
    for name in names:
        key = name.lower()
        if header.count(key) != 1:
            raise BenchError(f"{path} holds {header.count(key)} columns named {name}, 1 expected")
        column = table[:, header.index(key)]
        if not np.all(np.isfinite(column)):
            raise BenchError(f"{path}: {name} holds a value that is not a number")
        found[name] = column
    return found


def read_point(path: str | Path, names: tuple[str, ...]) -> dict[str, float]:
    """The one row of an operating point's wrdata file."""
    return {name: float(column[0]) for name, column in read_table(path, names, rows=1).items()}


def drawn(branch: float) -> float:
    """Current drawn from a source, positive, from ngspice's branch current (into its + node)."""
    return -branch


def crossing(time: np.ndarray, volts: np.ndarray, level: float) -> float:
    """First time a falling waveform reaches level, linearly interpolated."""
    below = np.nonzero(volts <= level)[0]
    if len(below) == 0:
        raise BenchError(f"the bitline never falls to {level * 1000:.1f} mV")
    k = below[0]
    if k == 0:
        raise BenchError(f"the bitline starts at or below {level * 1000:.1f} mV")
    fraction = (volts[k - 1] - level) / (volts[k - 1] - volts[k])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def slope_current(time: np.ndarray, volts: np.ndarray, capacitance: float) -> float:
    """C dV/dt of a bitline falling from its precharge level (its first sample), taken between
    SLOPE_START and SLOPE_STOP below that level. Amperes, positive for a falling line."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape or len(time) < 2:
        raise BenchError("the transient needs time and bitline columns of equal length, at least 2 rows")
    if np.any(np.diff(time) <= 0):
        raise BenchError("time does not increase from row to row")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise BenchError(f"the bitline capacitance is {capacitance}, a positive value is expected")
    start = crossing(time, volts, volts[0] - SLOPE_START)
    stop = crossing(time, volts, volts[0] - SLOPE_STOP)
    return capacitance * (SLOPE_STOP - SLOPE_START) / (stop - start)


def microamperes(value: float) -> float:
    return round(value * 1e6, 2)


def millivolts(value: float) -> float:
    return round(value * 1000.0, 1)

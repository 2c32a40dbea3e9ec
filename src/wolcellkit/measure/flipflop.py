"""Clock-to-output, setup and hold of a flip-flop from the runs of benches/dff.sp, one block of
wrdata output a run."""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wolcellkit.measure.delay import DelayError, crossings, value_at

COLUMNS = ("time", "v(clk)", "v(drise)", "v(qrise)", "v(dfall)", "v(qfall)", "kind", "offset")
KINDS = {0: "reference", 1: "setup", 2: "hold"}
SIDES = {"rise": "v(qrise)", "fall": "v(qfall)"}

# offsets of D's edge from CLK's, as the deck's compose lines give them
STEP = 5e-12
SETUP_OFFSETS = tuple(STEP * k for k in range(0, 61))
HOLD_OFFSETS = tuple(STEP * k for k in range(-20, 21))

# a settled Q lies within this share of vdd of its rail
MARGIN = 0.1
# a captured value's clock-to-output may exceed the reference's by this factor
SLOWER = 1.1
# largest gap between the post script's clock-to-output and ngspice's meas of it
AGREE = 1e-12

MEASURE = re.compile(r"^\s*(meas_clk_to_q_(?:rise|fall))\s*=\s*(\S+)")


class FlipFlopError(DelayError):
    """A run file that cannot be read, or a sweep from which no figure can be taken."""


@dataclass(frozen=True)
class Run:
    kind: str
    offset: float  # s
    waves: dict[str, np.ndarray]


@dataclass(frozen=True)
class Outcome:
    delay: float | None  # s, CLK to Q's first crossing towards the new value
    took: bool  # Q crossed once and settled at the new value


def read_runs(path: str | Path) -> list[Run]:
    """Every run in a wrdata file written with wr_singlescale, wr_vecnames and appendwrite: a header
    line ahead of each run's rows. Lines starting with # ahead of the first header are skipped."""
    path = Path(path)
    if not path.is_file():
        raise FlipFlopError(f"no run file {path}")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except UnicodeDecodeError as error:
        raise FlipFlopError(f"{path} is not a text file: {error}") from error

    blocks: list[tuple[int, list[list[float]]]] = []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or (not blocks and words[0].startswith("#")):
            continue
        if words[0].lower() == "time":
            if tuple(word.lower() for word in words) != COLUMNS:
                raise FlipFlopError(f"{path}:{number}: the header names {' '.join(words)}, not {' '.join(COLUMNS)}")
            blocks.append((number, []))
            continue
        if not blocks:
            raise FlipFlopError(f"{path}:{number}: a row ahead of the first header line")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise FlipFlopError(f"{path}:{number}: {line.strip()!r} is no row of numbers") from None
        if len(row) != len(COLUMNS) or not all(math.isfinite(value) for value in row):
            raise FlipFlopError(f"{path}:{number}: {len(row)} values, {len(COLUMNS)} finite ones expected")
        blocks[-1][1].append(row)
    if not blocks:
        raise FlipFlopError(f"{path} holds no run")

    runs = []
    for number, rows in blocks:
        table = np.array(rows)
        if len(rows) < 2:
            raise FlipFlopError(f"{path}:{number}: the run holds {len(rows)} rows; a transient is expected")
        if np.any(np.diff(table[:, 0]) <= 0):
            raise FlipFlopError(f"{path}:{number}: time does not increase from row to row")
        kind, offset = table[:, COLUMNS.index("kind")], table[:, COLUMNS.index("offset")]
        if np.any(kind != kind[0]) or np.any(offset != offset[0]) or kind[0] not in KINDS:
            raise FlipFlopError(f"{path}:{number}: kind and offset must be one of {sorted(KINDS)} and one value "
                                f"through a run")
        waves = {name: table[:, index] for index, name in enumerate(COLUMNS[:-2])}
        runs.append(Run(KINDS[int(kind[0])], float(offset[0]), waves))
    return runs


def check_plan(runs: list[Run], setups=SETUP_OFFSETS, holds=HOLD_OFFSETS) -> None:
    """One reference and exactly the listed offsets of each sweep, every run over the reference's span,
    so that a file cut short or a sweep run in part is refused."""
    references = [run for run in runs if run.kind == "reference"]
    if len(references) != 1:
        raise FlipFlopError(f"{len(references)} reference runs, 1 expected")
    span = references[0].waves["time"][[0, -1]]
    for kind, expected in (("setup", setups), ("hold", holds)):
        found = sorted(run.offset for run in runs if run.kind == kind)
        if len(found) != len(expected) or not np.allclose(found, sorted(expected), rtol=0, atol=1e-15):
            ran = f"{found[0] * 1e12:g} to {found[-1] * 1e12:g} ps" if found else "none"
            raise FlipFlopError(f"the {kind} sweep ran {len(found)} offsets ({ran}), not the {len(expected)} from "
                                f"{min(expected) * 1e12:g} to {max(expected) * 1e12:g} ps")
    for run in runs:
        ends = run.waves["time"][[0, -1]]
        if not np.allclose(ends, span, rtol=0, atol=1e-13):
            raise FlipFlopError(f"the {run.kind} run at {run.offset * 1e12:g} ps spans {ends[0] * 1e12:.1f} to "
                                f"{ends[1] * 1e12:.1f} ps, the reference {span[0] * 1e12:.1f} to "
                                f"{span[1] * 1e12:.1f} ps")


def clock_edge(run: Run, vdd: float) -> float:
    """CLK's one rising crossing of vdd/2 in the run."""
    found = crossings(run.waves["time"], run.waves["v(clk)"], vdd / 2, "rise")
    if len(found) != 1:
        raise FlipFlopError(f"CLK rises {len(found)} times in the {run.kind} run at {run.offset * 1e12:g} ps, "
                            f"once expected")
    return float(found[0])


def outcome(run: Run, side: str, vdd: float) -> Outcome:
    """What Q of the flip-flop whose D goes in direction side did at the clock edge. Q must hold the
    old value at the edge, or the run did not start as the deck meant."""
    time, q = run.waves["time"], run.waves[SIDES[side]]
    edge = clock_edge(run, vdd)
    old, new = (0.0, vdd) if side == "rise" else (vdd, 0.0)
    back = "fall" if side == "rise" else "rise"
    at_edge = value_at(time, q, edge)
    if abs(at_edge - old) > MARGIN * vdd:
        raise FlipFlopError(f"Q of the {side} flip-flop is {at_edge:.3f} V at the clock edge of the {run.kind} run "
                            f"at {run.offset * 1e12:g} ps, not its old value")
    forward = [when for when in crossings(time, q, vdd / 2, side) if when > edge]
    backward = [when for when in crossings(time, q, vdd / 2, back) if when > edge]
    settled = abs(q[-1] - new) <= MARGIN * vdd
    delay = forward[0] - edge if forward else None
    return Outcome(delay, settled and len(forward) == 1 and not backward)


def clock_to_output(reference: Run, side: str, vdd: float) -> float:
    found = outcome(reference, side, vdd)
    if not found.took or found.delay is None:
        raise FlipFlopError(f"Q of the {side} flip-flop does not take the new value in the reference run")
    return found.delay


def setup_passes(found: Outcome, reference_delay: float) -> bool:
    return found.took and found.delay is not None and found.delay <= SLOWER * reference_delay


def least_offset(passes: dict[float, bool], what: str) -> float:
    """The least offset from which every larger one passes. The largest must pass and some offset
    must fail, so that the list brackets the figure."""
    if not passes:
        raise FlipFlopError(f"{what}: no runs")
    offsets = sorted(passes)
    if not any(passes.values()):
        raise FlipFlopError(f"{what}: Q never takes the new value at any offset from {offsets[0] * 1e12:g} to "
                            f"{offsets[-1] * 1e12:g} ps")
    if not passes[offsets[-1]]:
        raise FlipFlopError(f"{what}: the largest offset, {offsets[-1] * 1e12:g} ps, fails")
    least = offsets[-1]
    for offset in reversed(offsets):
        if not passes[offset]:
            return least
        least = offset
    raise FlipFlopError(f"{what}: every offset down to {offsets[0] * 1e12:g} ps passes, so the list does not "
                        f"reach the limit")


def worst(first: float, second: float) -> float:
    """The greater of two setup or hold times, which may be negative."""
    for value in (first, second):
        if not math.isfinite(value):
            raise FlipFlopError(f"{value} is no time")
    return max(first, second)


def measure(runs: list[Run], vdd: float) -> dict[str, float]:
    """Figures in seconds: clk_to_q, setup and hold, each by side and the worse of the two."""
    references = [run for run in runs if run.kind == "reference"]
    if len(references) != 1:
        raise FlipFlopError(f"{len(references)} reference runs, 1 expected")
    reference, figures = references[0], {}
    for side in SIDES:
        delay = clock_to_output(reference, side, vdd)
        figures[f"clk_to_q_{side}"] = delay
        setups = {run.offset: setup_passes(outcome(run, side, vdd), delay) for run in runs if run.kind == "setup"}
        holds = {run.offset: outcome(run, side, vdd).took for run in runs if run.kind == "hold"}
        figures[f"setup_{side}"] = least_offset(setups, f"setup of D {side}")
        figures[f"hold_{side}"] = least_offset(holds, f"hold of D {side}")
    for name in ("clk_to_q", "setup", "hold"):
        figures[name] = worst(figures[f"{name}_rise"], figures[f"{name}_fall"])
    return figures


def measured_by_ngspice(log: str | Path) -> dict[str, float]:
    """The deck's meas of the clock-to-output by side, in seconds."""
    log = Path(log)
    if not log.is_file():
        raise FlipFlopError(f"no simulator log {log}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise FlipFlopError(f"{log}: {match[1]} is {match[2]!r}, no number") from None
        found[match[1].removeprefix("meas_clk_to_q_")] = value
    missing = [side for side in SIDES if side not in found]
    if missing:
        raise FlipFlopError(f"{log} holds no meas_clk_to_q_{' or meas_clk_to_q_'.join(missing)}")
    return found


def meas_gap(figures: dict[str, float], ngspice: dict[str, float]) -> float:
    """Largest gap between the two clock-to-output readings; over AGREE fails."""
    gaps = {side: abs(figures[f"clk_to_q_{side}"] - ngspice[side]) for side in SIDES}
    side = max(gaps, key=gaps.get)
    if gaps[side] > AGREE:
        raise FlipFlopError(f"clock-to-output of Q {side} is {figures[f'clk_to_q_{side}'] * 1e12:.3f} ps by the post "
                            f"script and {ngspice[side] * 1e12:.3f} ps by ngspice's meas, {gaps[side] * 1e12:.3f} ps "
                            f"apart (at most {AGREE * 1e12:g} ps)")
    return gaps[side]

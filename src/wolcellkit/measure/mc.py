"""Mismatch summary of the snm bench, from the figures its post script printed in each sample's
post.log (signoff's run folders tt_sample_K)."""

from __future__ import annotations

import math
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

FIGURES = ("hold_mv", "read_mv", "hold6t_mv", "read6t_mv")
SAMPLE = re.compile(r"tt_sample_(\d+)")
PRINTED = re.compile(r"\s*(\w+)\s*=(.*)")


class McError(RuntimeError):
    """A sample folder whose figures cannot be read."""


@dataclass(frozen=True)
class Summary:
    figure: str
    count: int
    mean: float
    sigma: float
    worst: float
    worst_sample: int

    @property
    def six_sigma(self) -> float:
        return self.mean - 6.0 * self.sigma


def samples(folder: str | Path) -> dict[int, Path]:
    folder = Path(folder)
    found = {}
    if folder.is_dir():
        for path in folder.iterdir():
            match = SAMPLE.fullmatch(path.name)
            if match and path.is_dir():
                found[int(match[1])] = path
    return dict(sorted(found.items()))


def figures(folder: Path) -> dict[str, float]:
    log = folder / "post.log"
    if not log.is_file():
        raise McError(f"{folder.name}: no post.log")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = PRINTED.fullmatch(line)
        if not match or match[1] not in FIGURES:
            continue
        name, text = match[1], match[2].strip()
        if name in found:
            raise McError(f"{folder.name}: {name} is printed twice in {log}")
        try:
            value = float(text)
        except ValueError:
            raise McError(f"{folder.name}: {line.strip()!r} in {log} is not a number") from None
        if not math.isfinite(value):
            raise McError(f"{folder.name}: {line.strip()!r} in {log} is not a number")
        found[name] = value
    if missing := [name for name in FIGURES if name not in found]:
        raise McError(f"{folder.name}: {', '.join(missing)} not printed in {log}")
    return found


def summarise(folder: str | Path) -> list[Summary]:
    runs = samples(folder)
    if len(runs) < 2:
        raise McError(f"{folder} holds {len(runs)} folders tt_sample_K; a sigma needs at least 2")
    values = {number: figures(path) for number, path in runs.items()}

    found = []
    for name in FIGURES:
        column = [printed[name] for printed in values.values()]
        worst = min(values, key=lambda number: (values[number][name], number))
        found.append(Summary(name, len(column), statistics.fmean(column), statistics.stdev(column),
                             values[worst][name], worst))
    return found


def table(summaries: list[Summary]) -> str:
    lines = [f"{'figure':<10} {'samples':>7} {'mean':>8} {'sigma':>7} {'worst':>8} {'sample':>6} {'mean-6sigma':>11}"]
    for row in summaries:
        lines.append(f"{row.figure:<10} {row.count:>7} {row.mean:>8.1f} {row.sigma:>7.2f} {row.worst:>8.1f} "
                     f"{row.worst_sample:>6} {row.six_sigma:>11.1f}")
    return "\n".join(lines)


def main(argv: list[str]) -> int:
    if len(argv) != 1:
        print("usage: python -m wolcellkit.measure.mc FOLDER (signoff's spec/snm folder)", file=sys.stderr)
        return 2
    try:
        summaries = summarise(argv[0])
    except McError as error:
        print(f"mc: {error}", file=sys.stderr)
        return 1
    print(f"snm mismatch at tt, mV, from {argv[0]}")
    print(table(summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import datetime
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from wolcellkit.measure.delay import DelayError, crossing, read_waves, value_at
from wolcellkit.measure.energy import EnergyError, least_saving
from wolcellkit.provenance import stamp

RESULTS = Path("studies/write_swing/results.md")
LIMITS = Path("signoff/wolcellkit.limits.toml")
ENERGY_CONFIG = "signoff/wolcellkit.toml"
ENERGY_BENCH = "wenergy"

# write_delay's 300 ps with 20 % margin
AIM = 240.0
LIMIT = 300.0
# the deck's own pulse, lead + access - drive
DEFAULT = 470e-12
# the swing's window ends as the accesses start to fall, before their edge couples the bitline below ground
CLOSING = 0.9

CELLS = {
    "8T": {"delay": "delay_ps", "access": "v(wl)", "bitlines": ("v(bl8)", "v(blb8)")},
    "6T": {"delay": "delay6t_ps", "access": "v(wl6)", "bitlines": ("v(bl6)", "v(blb6)")},
}
WRITE_FIGURES = ("delay_ps", "delay0_ps", "delay1_ps", "delay6t_ps", "delay6t0_ps", "delay6t1_ps", "written_pct",
                 "written6t_pct", "restore_slack_ps")
# each write's driver input, and the access that writes through its bitline
ENERGY_ACCESSES = {"8T": (("v(d08in)", "v(wl8)"), ("v(d18in)", "v(r8)")),
                   "6T": (("v(d06in)", "v(wl6)"), ("v(d16in)", "v(wl6)"))}
ENERGY_FIGURES = ("e8t0_fj", "e8t1_fj", "e6t0_fj", "e6t1_fj", "saving_pct", "bitline8t0_fj", "bitline8t1_fj",
                  "bitline6t0_fj", "bitline6t1_fj")

PRINTED = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")
CELL_FAILURE = re.compile(r"([86]T) write [01]: ")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-zA-Z]*")


class StudyError(RuntimeError):
    pass


@dataclass
class Run:
    folder: Path
    figures: dict[str, float]
    failures: dict[str, list[str]]
    swing: dict[str, tuple[float, float]]
    driven: dict[str, tuple[float, float]]


@dataclass
class Energy:
    figures: dict[str, float]
    reasons: list[str]
    access: dict[str, tuple[float, float]]


@dataclass
class Choice:
    cell: str
    pulse: str | None
    refused: list[str]


def number(text: str) -> float:
    """A SPICE number such as 120p, 1.5n or 0."""
    match = NUMBER.fullmatch(text.strip().lower())
    if not match:
        raise StudyError(f"{text!r} is no number")
    value = float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)
    if not math.isfinite(value):
        raise StudyError(f"{text!r} is no finite number")
    return value


def parameters(deck: Path) -> dict[str, str]:
    """Every .param of a run's deck, the last assignment of each name winning as signoff repeats its own."""
    if not deck.is_file():
        raise StudyError(f"no {deck}")
    found = {}
    for line in deck.read_text(errors="replace").splitlines():
        if line.lower().startswith(".param "):
            for name, value in PARAMETER.findall(line[len(".param "):]):
                found[name.lower()] = value
    return found


def parameter(values: dict[str, str], name: str, deck: Path) -> float:
    if name not in values:
        raise StudyError(f"{deck} sets no {name}")
    try:
        return number(values[name])
    except StudyError:
        raise StudyError(f"{deck} sets {name} to {values[name]!r}, which is no number") from None


def read_post(log: Path, script: str) -> tuple[dict[str, float], list[str]]:
    """The figures a post script printed, and the reasons it gave for those it did not, each line of which
    starts with the script's name."""
    if not log.is_file():
        raise StudyError(f"no {log}")
    figures, reasons = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        if line.startswith(f"{script}: "):
            reason = line[len(script) + 2:]
            if not reason.startswith(("no delay printed", "no energy printed")):
                reasons.append(reason)
            continue
        match = PRINTED.fullmatch(line)
        if not match:
            raise StudyError(f"{log}: cannot read the line {line!r}")
        name = match[1]
        if name in figures:
            raise StudyError(f"{log} prints {name} twice")
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise StudyError(f"{log} prints {name} as {match[2]!r}, which is no number")
        figures[name] = value
    return figures, reasons


def cell_failures(reasons: list[str]) -> dict[str, list[str]]:
    """Each cell's failed writes; a reason that names no cell voids the run for both."""
    failures = {cell: [] for cell in CELLS}
    for reason in reasons:
        match = CELL_FAILURE.match(reason)
        for cell in ([match[1]] if match else CELLS):
            failures[cell].append(reason)
    return failures


def swings(waves: dict[str, np.ndarray], vdd: float, drive: float, pulse: float) -> tuple[dict, dict]:
    """For each cell and write: vdd less the driven bitline's least voltage from W falling to the accesses
    starting to fall, and the driven bitline as the driver turns off (or as the accesses start to fall,
    if that is sooner)."""
    for name in ("time", "v(w)") + tuple(name for cell in CELLS.values() for name in (cell["access"], *cell["bitlines"])):
        if name not in waves:
            raise StudyError(f"the waveforms hold no column {name}")
    time = waves["time"]
    try:
        first = crossing(time, waves["v(w)"], vdd / 2, "fall", time[0])
        starts = (first, crossing(time, waves["v(w)"], vdd / 2, "fall", first))
        swing, driven = {}, {}
        for cell, parts in CELLS.items():
            found_swing, found_driven = [], []
            for write, start in enumerate(starts):
                end = crossing(time, waves[parts["access"]], CLOSING * vdd, "fall", start)
                line = waves[parts["bitlines"][write]]
                inside = line[(time > start) & (time < end)]
                ends = (value_at(time, line, start), value_at(time, line, end))
                found_swing.append(vdd - float(min(ends + tuple(inside))))
                found_driven.append(value_at(time, line, min(start + drive + pulse, end)))
            swing[cell], driven[cell] = tuple(found_swing), tuple(found_driven)
    except DelayError as error:
        raise StudyError(str(error)) from None
    return swing, driven


def read_run(folder: Path, pulse: str) -> Run:
    deck = folder / "run.sp"
    values = parameters(deck)
    vdd, drive, set_pulse = (parameter(values, name, deck) for name in ("vdd", "drive", "pulse"))
    if not math.isclose(set_pulse, number(pulse), rel_tol=1e-9):
        raise StudyError(f"{deck} sets pulse to {values['pulse']}, not {pulse}")
    figures, reasons = read_post(folder / "post.log", "write")
    try:
        waves = read_waves(folder / "write.dat")
    except DelayError as error:
        raise StudyError(str(error)) from None
    swing, driven = swings(waves, vdd, drive, set_pulse)
    return Run(folder, figures, cell_failures(reasons), swing, driven)


def verdict(run: Run, cell: str) -> tuple[bool, str]:
    """Whether the cell met the rule in this run, and in words why not."""
    if run.failures[cell]:
        return False, "failed: " + "; ".join(run.failures[cell])
    name = CELLS[cell]["delay"]
    if name not in run.figures:
        raise StudyError(f"{run.folder} prints no {name} and gives no reason")
    delay = run.figures[name]
    if delay > LIMIT:
        return False, f"{delay:.1f} ps, over {LIMIT:g} ps"
    if delay > AIM:
        return False, f"{delay:.1f} ps, over {AIM:g} ps"
    return True, "met"


def worst(runs: dict[str, Run], cell: str) -> tuple[float, str] | None:
    """The greatest delay of the cell among the runs that printed one, and where."""
    found = None
    for where, run in runs.items():
        delay = run.figures.get(CELLS[cell]["delay"])
        if delay is not None and (found is None or delay > found[0]):
            found = (delay, where)
    return found


def passes(runs: dict[str, Run], cell: str) -> bool:
    return all(verdict(run, cell)[0] for run in runs.values())


def candidates(grid: dict[str, dict[str, Run]], cell: str) -> list[str]:
    """The pulses, shortest first, that meet the rule at every corner, as does every longer pulse of the grid."""
    ordered = sorted(grid, key=number)
    return [pulse for k, pulse in enumerate(ordered) if all(passes(grid[longer], cell) for longer in ordered[k:])]


def choose(grid: dict[str, dict[str, Run]], samples: dict[str, dict[str, Run]], cell: str) -> Choice:
    """The shortest candidate that meets the rule in every mismatch sample as well. A candidate without
    its mismatch run cannot be judged, so it stops the study."""
    refused = []
    for pulse in candidates(grid, cell):
        if pulse not in samples:
            raise StudyError(f"no mismatch run at pulse {pulse}, the {cell}'s candidate; run it and build the table again")
        if passes(samples[pulse], cell):
            return Choice(cell, pulse, refused)
        refused.append(pulse)
    return Choice(cell, None, refused)


def own_saving(eight: dict[str, float], six: dict[str, float]) -> float:
    """The smaller saving of the two writes, the 8T's energies from one run and the 6T's from another."""
    try:
        return least_saving((eight[f"e8t{write}_fj"], six[f"e6t{write}_fj"]) for write in (0, 1))
    except KeyError as missing:
        raise StudyError(f"no {missing.args[0]} for the saving at each cell's own pulse") from None
    except EnergyError as error:
        raise StudyError(str(error)) from None


def own_corners(config: Path, wanted: list[str]) -> list[dict]:
    """The corners a configuration lists itself, which must be exactly those the study was given."""
    try:
        found = tomllib.loads(config.read_text()).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{config} cannot be read: {error}") from error
    names = [corner.get("name") for corner in found]
    if sorted(names) != sorted(wanted):
        raise StudyError(f"{config} lists the corners {', '.join(map(str, names))}, not {', '.join(wanted)}")
    return found


def command(config: str, bench: str, corners: list[str], pulses: list[str], out: str, samples: int = 0) -> str:
    counted = f" --samples {samples}" if samples else ""
    return (f"signoff sim {config} {bench}{counted} --corner {','.join(corners)} --at pulse={','.join(pulses)} "
            f"-j 2 --out {out}")


def sweep(out: Path, bench: str, corners: list[str], pulses: list[str]) -> dict[str, dict[str, Run]]:
    return {pulse: {corner: read_run(out / "spec" / bench / f"{corner}_pulse_{pulse}", pulse)
                    for corner in corners} for pulse in pulses}


def mismatch(out: Path, bench: str, corner: str, pulses: list[str], count: int) -> dict[str, dict[str, Run]]:
    return {pulse: {str(n): read_run(out / "spec" / bench / f"{corner}_pulse_{pulse}_sample_{n}", pulse)
                    for n in range(1, count + 1)} for pulse in pulses}


def access_delays(waves: dict[str, np.ndarray], vdd: float) -> dict[str, tuple[float, float]]:
    """For each cell and write, ps from the driver's input falling to the access that writes through
    the driven bitline rising at the cell, both at half vdd."""
    found = {}
    for cell, writes in ENERGY_ACCESSES.items():
        delays = []
        for driver, access in writes:
            for name in (driver, access):
                if name not in waves:
                    raise StudyError(f"the waveforms hold no column {name}")
            try:
                on = crossing(waves["time"], waves[driver], vdd / 2, "fall", waves["time"][0])
                delays.append((crossing(waves["time"], waves[access], vdd / 2, "rise", on) - on) * 1e12)
            except DelayError as error:
                raise StudyError(f"{access} after {driver}: {error}") from None
        found[cell] = tuple(delays)
    return found


def read_energy(folder: Path) -> Energy:
    deck = folder / "run.sp"
    vdd = parameter(parameters(deck), "vdd", deck)
    figures, reasons = read_post(folder / "post.log", "wenergy")
    missing = [name for name in ENERGY_FIGURES if name not in figures]
    if missing and not reasons:
        raise StudyError(f"{folder / 'post.log'} prints no {', '.join(missing)} and gives no reason")
    try:
        waves = read_waves(folder / "wenergy.dat")
    except DelayError as error:
        raise StudyError(str(error)) from None
    return Energy(figures, reasons, access_delays(waves, vdd))


def energies(out: Path, corners: list[str], pulses: list[str]) -> dict[tuple[str, str], Energy]:
    return {(corner, pulse): read_energy(out / "spec" / ENERGY_BENCH / f"{corner}_pulse_{pulse}")
            for corner in corners for pulse in pulses}


def volts(value: float) -> str:
    return f"{value:.3f}"


def figure(run: Run, name: str) -> str:
    return f"{run.figures[name]:.1f}" if name in run.figures else "-"


def least_swing(run: Run, cell: str) -> float:
    return min(run.swing[cell])


def span(values: list[float]) -> str:
    low, high = min(values), max(values)
    return volts(low) if volts(low) == volts(high) else f"{volts(low)} to {volts(high)}"


def summary(grid: dict[str, dict[str, Run]], title: str) -> list[str]:
    lines = [f"| pulse | {title} | 8T worst delay | 8T least swing (V) | 8T | 6T worst delay | 6T least swing (V) | 6T |",
             "|---|---|---|---|---|---|---|---|"]
    for pulse, runs in grid.items():
        cells = []
        for cell in CELLS:
            found = worst(runs, cell)
            delay = f"{found[0]:.1f} ps ({found[1]})" if found else "-"
            missed = [where for where, run in runs.items() if not verdict(run, cell)[0]]
            cells += [delay, span([least_swing(run, cell) for run in runs.values()]),
                      "met" if not missed else "missed at " + ", ".join(missed)]
        lines.append(f"| {pulse} | {len(runs)} | " + " | ".join(cells) + " |")
    return lines


def swing_lines(grid: dict[str, dict[str, Run]]) -> list[str]:
    corners = list(next(iter(grid.values())))
    lines = ["| pulse | " + " | ".join(corners) + " |", "|---" * (len(corners) + 1) + "|"]
    for pulse, runs in grid.items():
        lines.append(f"| {pulse} | " + " | ".join(f"{volts(least_swing(runs[corner], '8T'))}/"
                                                   f"{volts(least_swing(runs[corner], '6T'))}" for corner in corners) + " |")
    return lines


def every_run(grid: dict[str, dict[str, Run]], key: str) -> list[str]:
    lines = [f"| pulse | {key} | " + " | ".join(WRITE_FIGURES) +
             " | 8T swing 0/1 (V) | 8T at driver off 0/1 (V) | 6T swing 0/1 (V) | 6T at driver off 0/1 (V) | failures |",
             "|---" * (len(WRITE_FIGURES) + 7) + "|"]
    for pulse, runs in grid.items():
        for where, run in runs.items():
            reasons = sorted({reason for cell in CELLS for reason in run.failures[cell]})
            row = [pulse, where] + [figure(run, name) for name in WRITE_FIGURES]
            for cell in CELLS:
                row += ["/".join(volts(v) for v in run.swing[cell]), "/".join(volts(v) for v in run.driven[cell])]
            row.append("; ".join(reasons) if reasons else "none")
            lines.append("| " + " | ".join(row) + " |")
    return lines


def sample_lines(samples: dict[str, dict[str, Run]]) -> list[str]:
    lines = ["| pulse | cell | samples | worst delay | least written_pct | least restore_slack_ps | missed the rule |",
             "|---|---|---|---|---|---|---|"]
    for pulse, runs in samples.items():
        for cell in CELLS:
            found = worst(runs, cell)
            delay = f"{found[0]:.1f} ps (sample {found[1]})" if found else "-"
            written = "written_pct" if cell == "8T" else "written6t_pct"
            shares = [run.figures[written] for run in runs.values() if written in run.figures]
            slacks = [run.figures["restore_slack_ps"] for run in runs.values() if "restore_slack_ps" in run.figures]
            missed = [n for n, run in runs.items() if not verdict(run, cell)[0]]
            lines.append(f"| {pulse} | {cell} | {len(runs)} | {delay} | {f'{min(shares):.1f}' if shares else '-'} | "
                         f"{f'{min(slacks):.1f}' if slacks and cell == '8T' else '-'} | "
                         f"{f'{len(missed)} of {len(runs)}' if missed else 'none'} |")
    return lines


def energy_lines(found: dict[tuple[str, str], Energy]) -> list[str]:
    lines = ["| corner | pulse | " + " | ".join(ENERGY_FIGURES) + " | 8T access after its driver's input 0/1 (ps) | "
             "6T access after its driver's input 0/1 (ps) | reasons |", "|---" * (len(ENERGY_FIGURES) + 5) + "|"]
    for (corner, pulse), energy in found.items():
        values = [f"{energy.figures[name]:.2f}" if name in energy.figures else "-" for name in ENERGY_FIGURES]
        values += ["/".join(f"{delay:.0f}" for delay in energy.access[cell]) for cell in CELLS]
        lines.append(f"| {corner} | {pulse} | " + " | ".join(values) +
                     f" | {'; '.join(energy.reasons) if energy.reasons else 'none'} |")
    return lines


def saving_text(eight: Energy, six: Energy) -> str:
    """The saving, or why there is none: a run that printed no energy gave its reason in the table above."""
    if all(f"e8t{write}_fj" in eight.figures and f"e6t{write}_fj" in six.figures for write in (0, 1)):
        return f"{own_saving(eight.figures, six.figures):.2f}"
    return "none, a write printed no energy"


def own_lines(found: dict[tuple[str, str], Energy], corners: list[str], choices: dict[str, Choice],
              default: str) -> list[str]:
    lines = ["| corner | 8T pulse | e8t0_fj | e8t1_fj | bitline8t0_fj | bitline8t1_fj | 6T pulse | e6t0_fj | e6t1_fj | "
             "bitline6t0_fj | bitline6t1_fj | saving at own pulses (%) | saving at full swing (%) |",
             "|---" * 13 + "|"]
    for corner in corners:
        eight, six = found[(corner, choices["8T"].pulse)], found[(corner, choices["6T"].pulse)]
        full = found[(corner, default)]
        row = [corner, choices["8T"].pulse] + [f"{eight.figures[n]:.2f}" if n in eight.figures else "-" for n in
                                                ("e8t0_fj", "e8t1_fj", "bitline8t0_fj", "bitline8t1_fj")]
        row += [choices["6T"].pulse] + [f"{six.figures[n]:.2f}" if n in six.figures else "-" for n in
                                        ("e6t0_fj", "e6t1_fj", "bitline6t0_fj", "bitline6t1_fj")]
        row += [saving_text(eight, six), saving_text(full, full)]
        lines.append("| " + " | ".join(row) + " |")
    return lines


def results(arguments: argparse.Namespace) -> tuple[list[str], dict[str, Choice]]:
    pulses, chosen = arguments.pulses.split(","), arguments.chosen.split(",")
    locked, crossings = arguments.locked.split(","), arguments.crossings.split(",")
    energy_corners = arguments.energy_corners.split(",")
    default, out = pulses[-1], arguments.out
    if not math.isclose(number(default), DEFAULT, rel_tol=1e-9) or max(map(number, pulses)) != number(default):
        raise StudyError(f"the grid's last and longest pulse must be the deck's own, {DEFAULT * 1e12:g}p")
    own_corners(LIMITS, locked)
    own_corners(Path(arguments.config), crossings)

    # grid, crossings and samples
    grid = sweep(out / "grid", arguments.bench, locked, pulses)
    crossed = sweep(out / "crossings", arguments.bench, crossings, pulses)
    samples = mismatch(out / "mismatch", arguments.bench, "tt", chosen, arguments.samples)
    choices = {cell: choose(grid, samples, cell) for cell in CELLS}
    for choice in choices.values():
        if choice.pulse is None:
            raise StudyError(f"no pulse of the grid meets the rule for the {choice.cell}, not even the deck's own")
        if choice.pulse not in chosen:
            raise StudyError(f"the {choice.cell} chooses {choice.pulse}, which the energy run did not take")

    # energy at each chosen pulse and at full swing
    energy_pulses = sorted({*chosen, default}, key=number)
    found = energies(out / "energy", energy_corners, energy_pulses)

    runs = {
        "grid": command(arguments.config, arguments.bench, locked, pulses, str(out / "grid")),
        "crossings": command(arguments.config, arguments.bench, crossings, pulses, str(out / "crossings")),
        "mismatch": command(arguments.config, arguments.bench, ["tt"], chosen, str(out / "mismatch"),
                            arguments.samples),
        "energy": command(ENERGY_CONFIG, ENERGY_BENCH, energy_corners, energy_pulses, str(out / "energy")),
    }
    made = stamp("studies/write_swing", (str(RESULTS),), tools=("ngspice", "signoff"))
    text = [f"Written by studies/write_swing/swing.py on {datetime.date.today().isoformat()}, {made}, from these "
            "runs. Do not edit.", ""]
    text += [f"- {name}: `{line}`" for name, line in runs.items()]
    text += ["", "# Write swing: results", "", "## Choice", "",
             "| cell | pulse | worst delay, locked corners | least swing (V) | worst of the mismatch samples at tt | "
             "pulses refused by the samples |",
             "|---|---|---|---|---|---|"]
    for cell, choice in choices.items():
        corner_worst, sample_worst = worst(grid[choice.pulse], cell), worst(samples[choice.pulse], cell)
        text.append(f"| {cell} | {choice.pulse} | {corner_worst[0]:.1f} ps ({corner_worst[1]}) | "
                    f"{span([least_swing(run, cell) for run in grid[choice.pulse].values()])} | "
                    f"{sample_worst[0]:.1f} ps (sample {sample_worst[1]}) | {', '.join(choice.refused) or 'none'} |")
    text += ["", "## Pulse grid at the locked corners", ""] + summary(grid, "corners")
    text += ["", "Least swing of the two writes, 8T/6T, in V:", ""] + swing_lines(grid)
    text += ["", "## Crossings", ""] + summary(crossed, "corners") + [""]
    for cell in CELLS:
        clearing = candidates(crossed, cell)
        text.append(f"Shortest pulse of the grid meeting the rule at every crossing, as every longer one does, for the "
                    f"{cell}: {clearing[0] if clearing else 'none'}.")
    text += ["", f"## Mismatch at tt, {arguments.samples} samples", ""] + sample_lines(samples)
    text += ["", "## Write energy", ""] + energy_lines(found)
    text += ["", "### Each cell at its own pulse", ""] + own_lines(found, energy_corners, choices, default)
    text += ["", "## Every run of the grid", ""] + every_run(grid, "corner")
    text += ["", "## Every run at the crossings", ""] + every_run(crossed, "corner")
    return text, choices


def main() -> int:
    parser = argparse.ArgumentParser(description="results.md of the write swing study from its signoff runs")
    parser.add_argument("--out", type=Path, required=True, help="the folder holding grid, crossings, mismatch, energy")
    parser.add_argument("--config", required=True)
    parser.add_argument("--bench", required=True)
    parser.add_argument("--pulses", required=True, help="shortest first, the deck's own last")
    parser.add_argument("--locked", required=True)
    parser.add_argument("--crossings", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--chosen", required=True, help="the pulses of the mismatch and energy runs")
    parser.add_argument("--energy-corners", required=True)
    arguments = parser.parse_args()

    try:
        text, choices = results(arguments)
    except StudyError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    RESULTS.write_text("\n".join(text) + "\n")
    print(f"wrote {RESULTS}: 8T at {choices['8T'].pulse}, 6T at {choices['6T'].pulse}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import argparse
import datetime
import hashlib
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wolcellkit import kit
from wolcellkit.circuits.spice import SpiceError, read_subckt
from wolcellkit.measure import pattern
from wolcellkit.provenance import stamp

BLOCK = "sram8t_array8x8"
NETLIST = Path("build/netlist")
EXTRACTED = Path("build/extracted")
LIMITS = Path("signoff/wolcellkit.limits.toml")
RESULTS = Path("studies/pattern/results.md")
OUT = Path("build/studies/pattern")
MODEL_LIB = "cornerMOSlv.lib"
MOST_JOBS = 2
LISTED = 16

# gmin stepping may fail on the way to the operating point while source stepping finds it, so
# "failed" alone is no error here
ERROR = re.compile(r"^error|non-existent node|unable to find|not found|unknown subckt|checkvalid|singular matrix|"
                   r"timestep too small|aborted", re.IGNORECASE | re.MULTILINE)
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = (\S+)$", re.MULTILINE)
TRANSIENT = re.compile(r"^Transient analysis time = (\S+)$", re.MULTILINE)
TIME = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnu]?)s?$", re.IGNORECASE)

# diagnostics beside the counted waveforms, in probes.dat
PHASES = ("pcb", "wen", "pwb", "pw", "pwl", "pr", "sae")


class StudyError(RuntimeError):
    pass


def seconds(text: str) -> float:
    match = TIME.match(text.strip())
    if not match:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time such as 3n or 150p")
    return float(match.group(1)) * SUFFIXES.get(match.group(2).lower(), 1.0)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(names: list[str]) -> list[Corner]:
    with LIMITS.open("rb") as handle:
        known = {c["name"]: Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"]))
                 for c in tomllib.load(handle)["corner"]}
    missing = [name for name in names if name not in known]
    if missing:
        raise StudyError(f"no corner {', '.join(missing)} in {LIMITS}")
    return [known[name] for name in names]


@dataclass(frozen=True)
class Setup:
    period: float
    hold: float
    edge: float
    step: float
    timing: pattern.Timing
    rshunt: float | None = None


@dataclass(frozen=True)
class Case:
    corner: Corner
    duty: float
    setup: Setup
    out: Path = OUT

    @property
    def folder(self) -> Path:
        return self.out / f"{self.corner.name}_duty{round(self.duty * 100)}"


@dataclass
class Outcome:
    case: Case
    count: pattern.Count | None = None
    timepoints: int = 0
    wall: float = 0.0
    operating_point: float = 0.0
    failure: str = ""


# netlists

def top_subckt(path: Path, name: str) -> str:
    """The lines of one .SUBCKT of a netlist, its instances only and not the cells it holds."""
    lines = path.read_text().splitlines()
    begin = [k for k, line in enumerate(lines) if line.split()[:2] == [".SUBCKT", name]]
    if len(begin) != 1:
        raise StudyError(f"{path} defines .SUBCKT {name} {len(begin)} times")
    for k in range(begin[0], len(lines)):
        if lines[k].strip().upper() == ".ENDS":
            return "\n".join(lines[begin[0]:k + 1]) + "\n"
    raise StudyError(f"{path}: .SUBCKT {name} has no .ENDS")


def cell_netlists(schematics: bool = False) -> dict[str, Path]:
    """Each cell of the block, extracted where signoff has extracted it, else its schematic."""
    try:
        models = sorted({instance.model for instance in read_subckt(NETLIST / f"{BLOCK}.spice", BLOCK).instances})
    except SpiceError as error:
        raise StudyError(str(error)) from None
    found = {}
    for model in models:
        for folder in (NETLIST,) if schematics else (EXTRACTED, NETLIST):
            if (folder / f"{model}.spice").is_file():
                found[model] = folder / f"{model}.spice"
                break
        else:
            raise StudyError(f"no netlist of {model} in {EXTRACTED} or {NETLIST}")
    return found


def digest(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:12]


def block_netlist(cells: dict[str, Path], texts: dict[str, str]) -> str:
    parts = [f"* {BLOCK} from {NETLIST / (BLOCK + '.spice')}, cells from " + ", ".join(map(str, cells.values())),
             top_subckt(NETLIST / f"{BLOCK}.spice", BLOCK)]
    parts += [texts[cell] for cell in cells]
    return "\n".join(parts)


# stimulus

def picoseconds(value: float) -> str:
    return f"{value * 1e12:.3f}p"


def pwl(name: str, node: str, start: float, changes: list[tuple[float, float]], edge: float) -> str:
    """A source at `start` volts that moves to each new value on an edge centred on its time."""
    points = [(0.0, start)]
    level = start
    for when, value in changes:
        if value == level:
            continue
        points += [(when - edge / 2, level), (when + edge / 2, value)]
        level = value
    text = " ".join(f"{picoseconds(when)} {value:g}" for when, value in points)
    return f"{name} {node} 0 pwl({text})"


def clock(case: Case, count: int) -> list[tuple[float, float]]:
    timing, vdd = case.setup.timing, case.corner.vdd
    found = []
    for index in range(count):
        found += [(timing.edge(index), vdd), (timing.edge(index) + case.duty * case.setup.period, 0.0)]
    return found


def inputs(cycles: list[pattern.Cycle], timing: pattern.Timing, hold: float, vdd: float,
           rows: int, cols: int) -> dict[str, tuple[float, list[tuple[float, float]]]]:
    """Each input's value before the first edge and its changes, hold after every edge. Cycle k's
    values stand from the edge before it, so no input is held for a whole cycle; after the last
    cycle every input returns to 0."""
    def values(cycle: pattern.Cycle | None) -> dict[str, float]:
        found = {"we": vdd if cycle and cycle.write else 0.0}
        found.update({f"sel{row}": vdd if cycle and cycle.row == row else 0.0 for row in range(rows)})
        found.update({f"din{column}": vdd if cycle and cycle.write and cycle.word[column] else 0.0
                      for column in range(cols)})
        return found

    first = values(cycles[0])
    found = {name: (value, []) for name, value in first.items()}
    for index in range(len(cycles)):
        following = values(cycles[index + 1] if index + 1 < len(cycles) else None)
        for name, value in following.items():
            found[name][1].append((timing.edge(index) + hold, value))
    return found


def deck(case: Case, cycles: list[pattern.Cycle], start: list[tuple[int, ...]]) -> str:
    corner, setup, timing = case.corner, case.setup, case.setup.timing
    rows, cols = len(start), len(start[0])
    stop = timing.edge(len(cycles))
    lines = [f"* pattern: {BLOCK}, {len(cycles)} cycles, {corner.process}, {corner.temp:g} C, {corner.vdd:g} V, "
             f"period {setup.period * 1e9:g} ns, CLK high {case.duty * 100:g} %",
             f".lib {kit.paths().models / MODEL_LIB} mos_{corner.process}",
             ".option seed=1" + (f" rshunt={setup.rshunt:g}" if setup.rshunt else ""),
             f".temp {corner.temp:g}",
             ".include block.spice",
             "",
             f"Vdd vdd 0 {corner.vdd:g}",
             pwl("Vclk", "clk", 0.0, clock(case, len(cycles)), setup.edge)]
    for name, (value, changes) in inputs(cycles, timing, setup.hold, corner.vdd, rows, cols).items():
        lines.append(pwl(f"V{name}", name, value, changes, setup.edge))

    ports = ["clk", "we", *(f"sel{row}" for row in range(rows)), *(f"din{column}" for column in range(cols)),
             *(f"dout{column}" for column in range(cols)), "vdd", "0"]
    lines += ["", f"xarray {' '.join(ports)} {BLOCK}", ""]

    # starting state: every cell the inverse of its first write, the control idle, the flip-flops and
    # the read outputs at 0 so that no latch starts the operating point halfway between its states
    lines.append("* starting state")
    for row in range(rows):
        for column in range(cols):
            value = start[row][column]
            lines.append(f".ic v(xarray.xr{row}c{column}.q)={value * corner.vdd:g} "
                         f"v(xarray.xr{row}c{column}.qb)={(1 - value) * corner.vdd:g}")
    lines.append(f".ic v(xarray.xcontrol.run)=0 v(xarray.xcontrol.runb)={corner.vdd:g}")
    flops = [(f"select{row}", f"select_b{row}") for row in range(rows)] + [("write_enable", "write_enable_b")]
    flops += [(f"data{column}", f"data_b{column}") for column in range(cols)]
    lines += [f".ic v(xarray.{q})=0 v(xarray.{qb})={corner.vdd:g}" for q, qb in flops]
    lines.append(" ".join([".ic"] + [f"v(dout{column})=0" for column in range(cols)]))

    counted = [f"dout{column}" for column in range(cols)]
    probes = ["clk", *(f"xarray.{phase}" for phase in PHASES), *(f"xarray.blb{column}" for column in range(cols)),
              *(f"xarray.bl{column}" for column in range(cols)),
              *(f"xarray.{line}{row}" for row in range(rows) for line in ("w", "wb", "wl", "r")),
              *(f"xarray.select{row}" for row in range(rows)), "xarray.write_enable",
              "xarray.xcontrol.run"]
    lets = [f"let {pattern.q(row, column)} = v(xarray.xr{row}c{column}.q)" for row in range(rows) for column in range(cols)]
    lets += [f"let p_{name.replace('xarray.', '').replace('.', '_')} = v({name})" for name in probes]
    saves = counted + [f"xarray.xr{row}c{column}.q" for row in range(rows) for column in range(cols)] + probes
    lines += ["", ".save " + " ".join(f"v({name})" for name in saves), "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=12",
              f"tran {picoseconds(setup.step / 2)} {picoseconds(stop)} 0 {picoseconds(setup.step)}",
              *lets,
              "let timepoints = length(time)",
              "print timepoints",
              "wrdata pattern.dat " + " ".join(counted + [pattern.q(r, c) for r in range(rows) for c in range(cols)]),
              "wrdata probes.dat " + " ".join(f"p_{name.replace('xarray.', '').replace('.', '_')}" for name in probes),
              "rusage all",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# runs

def run(case: Case, cycles: list[pattern.Cycle], start: list[tuple[int, ...]], netlist: str) -> Outcome:
    outcome = Outcome(case)
    folder = case.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "block.spice").write_text(netlist)
    (folder / "run.sp").write_text(deck(case, cycles, start))
    shutil.copy(kit.paths().spiceinit, folder / ".spiceinit")

    # the shell may name another kit in PDK, and the kit's .spiceinit reads it
    env = dict(os.environ, PDK=kit.KIT)
    began = time.perf_counter()
    with open(folder / "run.log", "w") as log:
        status = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", "run.sp"], cwd=folder, env=env,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    outcome.wall = time.perf_counter() - began
    text = (folder / "run.log").read_text(errors="replace")
    found = ERROR.search(text)
    if status != 0 or found:
        said = text[text.rfind("\n", 0, found.start()) + 1:].splitlines()[0].strip() if found else f"exit status {status}"
        outcome.failure = f"ngspice reported \"{said}\" (see {folder / 'run.log'})"
        return outcome
    # the operating point's share of the run, from ngspice's own account
    total, transient = ANALYSIS.search(text), TRANSIENT.search(text)
    if not (total and transient):
        outcome.failure = f"ngspice printed no analysis times (see {folder / 'run.log'})"
        return outcome
    outcome.operating_point = float(total.group(1)) - float(transient.group(1))
    try:
        outcome.count = pattern.count(folder / "pattern.dat", cycles, case.setup.timing, case.corner.vdd, start)
        outcome.timepoints = pattern.timepoints(folder / "pattern.dat")
    except pattern.PatternError as error:
        outcome.failure = str(error)
    return outcome


# results

def duty_text(duty: float) -> str:
    return f"{duty * 100:g} %"


def miss_lines(misses: tuple[pattern.Miss, ...]) -> list[str]:
    """One line for each cycle and row: the columns wrong, with the level expected and found."""
    groups: dict[tuple[int, int], list[pattern.Miss]] = {}
    for miss in misses:
        groups.setdefault((miss.cycle, miss.row), []).append(miss)
    return [f"- cycle {cycle}, row {row}: " + ", ".join(f"column {m.column} at {m.level:.3f} V ({m.expected} expected)"
                                                        for m in group)
            for (cycle, row), group in groups.items()]


def results(outcomes: list[Outcome], cells: dict[str, Path], texts: dict[str, str], command: str, made: str,
            setup: Setup) -> str:
    lines = ["# Pattern study results", "",
             f"Written by `studies/pattern/study.py` from `{command}`, started on {made}. Every run is one ngspice "
             "process on one core, two at a time.", "",
             f"Inputs change {setup.hold * 1e12:g} ps after each rising edge of CLK, every edge is {setup.edge * 1e12:g} ps, "
             f"the step cap is {setup.step * 1e12:g} ps, and results are sampled {setup.timing.before * 1e12:g} ps before "
             "the next rising edge.", ""]
    if setup.rshunt:
        lines += [f"Every node has {setup.rshunt:g} ohm to ground (`.option rshunt`), so that the operating point "
                  "converges.", ""]
    lines += ["| corner | duty | period | errors | predicted | stored | timepoints | wall time | operating point |",
              "|---|---|---|---|---|---|---|---|---|"]
    for outcome in outcomes:
        case = outcome.case
        name = f"{case.corner.process}, {case.corner.temp:g} C"
        if outcome.failure:
            lines.append(f"| {name} | {duty_text(case.duty)} | {case.setup.period * 1e9:g} ns | failed | | | | "
                         f"{outcome.wall:.0f} s | |")
            continue
        count = outcome.count
        lines.append(f"| {name} | {duty_text(case.duty)} | {case.setup.period * 1e9:g} ns | {count.errors} | "
                     f"{len(count.predicted)} | {len(count.stored)} | {outcome.timepoints} | {outcome.wall:.0f} s | "
                     f"{outcome.operating_point:.0f} s |")
    lines += ["", "`errors` counts the DOUT bits read wrong out of 128. `predicted` counts the read bits whose cell "
              "did not hold the written value as the read started, and `stored` the cells that did not hold their "
              "expected value at the end of a cycle, out of 2048. The wall time is the whole "
              "ngspice run, and the operating point is the part of ngspice's analysis time spent before the transient.", ""]

    failures = [outcome for outcome in outcomes if outcome.failure]
    for outcome in failures:
        lines.append(f"The run at {outcome.case.corner.name}, {duty_text(outcome.case.duty)} failed: {outcome.failure}.")
    if failures:
        lines.append("")
    for outcome in outcomes:
        if outcome.count is None or not (outcome.count.reads or outcome.count.stored):
            continue
        lines.append(f"## {outcome.case.corner.name}, {duty_text(outcome.case.duty)}")
        lines.append("")
        agree = "agree" if outcome.count.agree() else "do not agree"
        lines.append(f"The bits read wrong and the bits predicted from the cells' state {agree}.")
        lines.append("")
        for title, misses in (("Read wrong", outcome.count.reads), ("Stored wrong", outcome.count.stored)):
            if misses:
                found = miss_lines(misses)
                lines += [f"{title}:", ""] + found[:LISTED]
                if len(found) > LISTED:
                    lines.append(f"- and {len(found) - LISTED} more cycles and rows")
                lines.append("")

    # the lead regenerates the cells while tuning, so each is named by its content as well
    lines += ["## Cell netlists", "", "Each run folder's `block.spice` holds these as simulated.", "",
              "| cell | netlist | sha256 |", "|---|---|---|"]
    lines += [f"| {cell} | {path} | {digest(texts[cell])} |" for cell, path in cells.items()]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(description="The block's 32-cycle pattern at two corners and two duties.")
    parser.add_argument("--period", type=seconds, default=3e-9)
    parser.add_argument("--duties", default="50,25", help="share of the period with CLK high, in %%")
    parser.add_argument("--corners", default="tt,ss_cold")
    parser.add_argument("--hold", type=seconds, default=150e-12, help="inputs change this long after each rising edge")
    parser.add_argument("--edge", type=seconds, default=20e-12)
    parser.add_argument("--step", type=seconds, default=20e-12, help="the transient's step cap")
    parser.add_argument("--start", type=seconds, default=500e-12, help="the first rising edge")
    parser.add_argument("--before", type=seconds, default=20e-12, help="sample this long before the next rising edge")
    parser.add_argument("--schematics", action="store_true", help="every cell from build/netlist, even where extracted")
    parser.add_argument("--rshunt", type=float, help="a resistor in ohms from every node to ground")
    parser.add_argument("--jobs", type=int, default=MOST_JOBS)
    parser.add_argument("--results", type=Path, default=RESULTS)
    parser.add_argument("--out", type=Path, default=OUT, help="the folder of the run folders")
    args = parser.parse_args(argv)
    if not 1 <= args.jobs <= MOST_JOBS:
        parser.error(f"--jobs must lie between 1 and {MOST_JOBS}")
    duties = [float(text) / 100 for text in args.duties.split(",")]
    if not all(0 < duty < 1 for duty in duties):
        parser.error("every duty must lie between 0 and 100 %")
    if not args.edge < args.hold < args.period - args.edge:
        parser.error("the inputs must change inside the cycle, an edge away from the clock's")

    try:
        setup = Setup(args.period, args.hold, args.edge, args.step, pattern.Timing(args.start, args.period, args.before),
                      args.rshunt)
        cases = [Case(corner, duty, setup, args.out) for corner in corners(args.corners.split(",")) for duty in duties]
        cells = cell_netlists(args.schematics)
        texts = {cell: path.read_text() for cell, path in cells.items()}
        netlist = block_netlist(cells, texts)
    except (StudyError, kit.KitError) as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for cell, path in cells.items():
        print(f"{cell}: {path} ({digest(texts[cell])})")

    # the tree as the runs start, since the periphery may be committed while they run
    made = f"{stamp('studies/pattern', (str(RESULTS),), ('ngspice', 'signoff'))}, {datetime.date.today().isoformat()}"
    cycles = pattern.schedule()
    start = pattern.initial(cycles)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda case: run(case, cycles, start, netlist), cases))

    for outcome in outcomes:
        case = outcome.case
        head = f"{case.corner.name} duty {duty_text(case.duty)} period {case.setup.period * 1e9:g} ns"
        if outcome.failure:
            print(f"{head}: failed after {outcome.wall:.1f} s: {outcome.failure}")
        else:
            print(f"{head}: errors = {outcome.count.errors}, predicted = {len(outcome.count.predicted)}, "
                  f"stored = {len(outcome.count.stored)}, timepoints = {outcome.timepoints}, wall = {outcome.wall:.1f} s, "
                  f"operating point = {outcome.operating_point:.1f} s")
    command = "PYTHONPATH=src .venv/bin/python studies/pattern/study.py " + " ".join(argv)
    args.results.write_text(results(outcomes, cells, texts, command.strip(), made, setup))
    print(f"wrote {args.results}")
    return 1 if any(outcome.failure or outcome.count.errors or outcome.count.stored for outcome in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

import argparse
import csv
import datetime
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from wolcellkit.measure.environment import printed_figures

STUDY = Path("studies/sizing/energy")
CANDIDATES = STUDY / "candidates.toml"
RESULTS = STUDY / "results.md"
CONFIG = Path("signoff/wolcellkit.toml")
SIZING = Path("src/wolcellkit/sizing.py")
RUNS = Path("build/cand")
BENCHES = ("snm", "ncurve", "write", "read", "leakage", "wenergy")
FIELDS = ("n4", "cell_ratio", "pullup_ratio", "n5_wl", "p3_wl", "q_trip", "n2_ratio", "n3_ratio", "l")
DEVICES = ("P1", "P2", "P3", "N1", "N2", "N3", "N4", "N5")
TILE = "prim_tile_sram8t_2x2"
MARGIN = 0.2

# rows judged, with the margin over each limit: none for the mismatch rows and the energy bench's checks
ROWS = (
    ("hold_snm", "snm", MARGIN, "hold SNM (mV)"),
    ("read_snm", "snm", MARGIN, "read SNM (mV)"),
    ("write_trip", "ncurve", MARGIN, "write trip (mV)"),
    ("write_delay", "write", MARGIN, "write delay (ps)"),
    ("write_delay_low_supply", "write", MARGIN, "write delay at 1.08 V (ps)"),
    ("read_current", "read", MARGIN, "read current (uA)"),
    ("hold_leakage", "leakage", MARGIN, "hold leakage (nA)"),
    ("hold_snm_mc", "snm", 0.0, "hold SNM, 30 samples (mV)"),
    ("read_snm_mc", "snm", 0.0, "read SNM, 30 samples (mV)"),
    ("wenergy_capacitor_check", "wenergy", 0.0, "capacitor check (%)"),
    ("wenergy_bitline_check", "wenergy", 0.0, "bitline check (%)"),
)
ENERGY = ("e8t0_fj", "e8t1_fj", "e6t0_fj", "e6t1_fj", "saving_pct")
PARTS = (("col8t", "column"), ("row8t", "row lines per bit"), ("cell8t", "cell supply"), ("bitline8t", "precharge"),
         ("rowline_w", "W"), ("rowline_wb", "WB"), ("rowline_wl", "WL"), ("rowline_r", "R"))
PART_FIGURES = tuple(f"{part}{write}_fj" for part, _ in PARTS for write in (0, 1))
EXPRESSION = re.compile(r"\d+(\.\d+)?( / \d+(\.\d+)?)?")
NETLIST_DEVICE = re.compile(r"^x(\w+)\s*\n(?:\+.*\n)*?\+.*\bw='([\d.]+)u'", re.MULTILINE)


class StudyError(RuntimeError):
    pass


@dataclass
class Candidate:
    name: str
    about: str
    sizing: dict[str, str]

    def arguments(self) -> str:
        return "Sram8tSizing(" + ", ".join(f"{key}={value}" for key, value in self.sizing.items()) + ")"


@dataclass
class Limit:
    row: str
    bound: str
    value: float
    samples: int
    corners: list[str] = field(default_factory=list)


@dataclass
class Judged:
    value: float | None
    where: str
    margin: float | None
    holds: bool
    note: str = ""


def candidates(path: Path = CANDIDATES) -> list[Candidate]:
    try:
        entries = tomllib.loads(path.read_text()).get("candidate", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path} cannot be read: {error}") from error
    if not entries:
        raise StudyError(f"{path} lists no candidates")
    found, names = [], set()
    for entry in entries:
        name, sizing = entry.get("name"), entry.get("sizing")
        if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
            raise StudyError(f"{path}: a candidate has no usable name ({name!r})")
        if name in names:
            raise StudyError(f"{path}: candidate {name} is listed twice")
        if not isinstance(sizing, dict):
            raise StudyError(f"{path}: candidate {name} has no sizing table")
        for key, value in sizing.items():
            if key not in FIELDS:
                raise StudyError(f"{path}: candidate {name} sets {key}, which Sram8tSizing does not have")
            if not isinstance(value, str) or not EXPRESSION.fullmatch(value):
                raise StudyError(f"{path}: candidate {name} gives {key} = {value!r}, not a number or a quotient")
        names.add(name)
        found.append(Candidate(name, str(entry.get("about", "")), dict(sizing)))
    return found


def edit_sizing(text: str, sizing: dict[str, str]) -> str:
    """sizing.py with the defaults of Sram8tSizing replaced; Sram6tSizing shares field names, so
    only the 8T's class body is searched."""
    start = text.find("class Sram8tSizing")
    end = text.find("def __post_init__", start)
    if start < 0 or end < 0:
        raise StudyError("sizing.py holds no Sram8tSizing with a __post_init__")
    body = text[start:end]
    for key, value in sizing.items():
        pattern = re.compile(rf"^(    {key}: float = )([^#\n]*?)(\s*(#.*)?)$", re.MULTILINE)
        matches = pattern.findall(body)
        if len(matches) != 1:
            raise StudyError(f"Sram8tSizing.{key} appears {len(matches)} times in sizing.py, not once")
        body = pattern.sub(lambda match: match[1] + value + match[3], body)
    return text[:start] + body + text[end:]


def netlist_widths(text: str) -> dict[str, float]:
    found = {}
    for name, width in NETLIST_DEVICE.findall(text):
        if name.upper() in found:
            raise StudyError(f"the netlist holds {name} twice")
        found[name.upper()] = float(width)
    return found


def limits(root: Path) -> dict[str, Limit]:
    """The rows of the project's configuration and the files it includes."""
    specs, corners, pending = [], [], [root / CONFIG]
    while pending:
        path = pending.pop()
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path} cannot be read: {error}") from error
        specs += data.get("spec", [])
        corners += [corner["name"] for corner in data.get("corner", [])]
        include = data.get("include")
        pending += [root / include] if isinstance(include, str) else [root / item for item in include or []]
    found = {}
    for spec in specs:
        bounds = [bound for bound in ("min", "max") if bound in spec]
        if len(bounds) != 1:
            continue
        found[spec["name"]] = Limit(spec["name"], bounds[0], float(spec[bounds[0]]), int(spec.get("samples", 0)),
                                    list(spec.get("corners", corners)))
    return found


def row_values(values: Path, row: str) -> list[tuple[str, float]]:
    """(where, value) of one row from signoff's values.csv, extracted netlists only."""
    if not values.is_file():
        raise StudyError(f"no {values}")
    found = []
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise StudyError(f"{values} has no column {', '.join(sorted(missing))}")
        for line in reader:
            if line["row"] != row:
                continue
            if line["netlist"] != "layout":
                raise StudyError(f"{values}: {row} at {line['where']} was simulated on the {line['netlist']} netlist")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                value = math.nan
            if not math.isfinite(value):
                raise StudyError(f"{values}: {row} at {line['where']} is {line['value']!r}, which is no number")
            found.append((line["where"], value))
    return found


def judge(values: list[tuple[str, float]], limit: Limit, margin: float) -> Judged:
    """The worst value of a row against its limit moved by the margin."""
    if not values:
        return Judged(None, "", None, False, "no value")
    pick = min if limit.bound == "min" else max
    where, value = pick(values, key=lambda item: item[1])
    if limit.bound == "min":
        excess = (value - limit.value) / abs(limit.value)
    else:
        excess = (limit.value - value) / abs(limit.value)
    holds = excess >= margin - 1e-9
    if limit.samples:
        expected = limit.samples
        note = "" if len(values) == expected else f"{len(values)} of {expected} samples"
    else:
        seen = {place.split()[0] for place, _ in values}
        absent = [corner for corner in limit.corners if corner not in seen]
        note = f"no value at {', '.join(absent)}" if absent else ""
    return Judged(value, where, excess, holds and not note, note)


def printed(log: Path, names: tuple[str, ...]) -> dict[str, float]:
    return printed_figures(log, names, StudyError)


def energies(folder: Path, corners: list[str]) -> tuple[dict[str, dict[str, float]], list[str]]:
    """The energy figures of each corner, and why a corner has none; a run whose deck or post
    failed leaves no figures, which is a miss of the candidate and not of the study."""
    if not (folder / "spec").is_dir():
        raise StudyError(f"no {folder / 'spec'}: the wenergy bench was not run")
    found, problems = {}, []
    for corner in corners:
        try:
            found[corner] = printed(folder / "spec" / "wenergy" / corner / "post.log",
                                    ENERGY + PART_FIGURES if corner == "tt" else ENERGY)
        except StudyError as error:
            problems.append(f"{corner}: {error}")
    return found, problems


def costliest(found: dict[str, dict[str, float]]) -> str:
    """The corner of the largest 8T energy per flip, the mean of the two flips."""
    if not found:
        raise StudyError("no corner has write energies")
    return max(found, key=lambda corner: found[corner]["e8t0_fj"] + found[corner]["e8t1_fj"])


def layout_checks(report: Path) -> tuple[bool, float, str]:
    """(clean, lone area of sram8t, what failed) from the report of the drc and lvs run."""
    try:
        data = json.loads(report.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"{report} cannot be read: {error}") from error
    checks, figures = data.get("checks"), data.get("figures")
    if not isinstance(checks, dict) or not isinstance(figures, dict):
        raise StudyError(f"{report} holds no checks or figures")
    failed = []
    for check in ("drc", "lvs"):
        if check not in checks:
            raise StudyError(f"{report} holds no {check} check")
        items = checks[check].get("items", [])
        if not any(str(item.get("name")).split("/")[0] == "sram8t" for item in items):
            raise StudyError(f"{report}: {check} has no item for sram8t")
        if checks[check].get("status") != "pass":
            bad = [item["name"] for item in items if item.get("status") != "pass"]
            failed.append(f"{check} ({', '.join(bad) or checks[check].get('status')})")
    area = figures.get("sram8t.area_um2")
    if not isinstance(area, (int, float)) or not math.isfinite(area):
        raise StudyError(f"{report} gives no sram8t.area_um2")
    return not failed, float(area), "; ".join(failed)


def output(command: list[str], cwd: Path) -> str:
    try:
        return subprocess.run(command, cwd=cwd, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"{' '.join(command)} failed in {cwd}: {error}") from error


def versions(worktree: Path) -> dict[str, str]:
    ngspice = output(["ngspice", "--version"], worktree).split()
    return {"signoff": output(["signoff", "--version"], worktree),
            "ngspice": next((word for word in ngspice if word.startswith("ngspice-")), "ngspice")}


def committed_sizing(worktree: Path) -> str:
    return output(["git", "show", f"HEAD:{SIZING}"], worktree) + "\n"


def restore(worktree: Path) -> None:
    (worktree / SIZING).write_text(committed_sizing(worktree))


def check_clean(worktree: Path) -> None:
    """Refuse a worktree whose tracked files differ from its commit anywhere but sizing.py."""
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=worktree,
                            capture_output=True, text=True)
    if status.returncode:
        raise StudyError(f"git status failed in {worktree}: {status.stderr.strip()}")
    changed = [line[3:] for line in status.stdout.splitlines()]
    others = [path for path in changed if path != str(SIZING)]
    if others:
        raise StudyError(f"{worktree} has changes beyond {SIZING}: {', '.join(others)}")


def run_candidate(worktree: Path, candidate: Candidate, benches: tuple[str, ...], jobs: int) -> dict:
    check_clean(worktree)
    folder = worktree / RUNS / candidate.name
    folder.mkdir(parents=True, exist_ok=True)
    record = {"candidate": candidate.name, "sizing": candidate.sizing, "arguments": candidate.arguments(),
              "commit": output(["git", "rev-parse", "--short", "HEAD"], worktree),
              "date": datetime.date.today().isoformat(), **versions(worktree), "steps": []}

    def step(name: str, command: list[str]) -> int:
        print(f"{candidate.name}: {' '.join(command)}", flush=True)
        with (folder / f"{name}.log").open("w") as log:
            status = subprocess.run(command, cwd=worktree, stdout=log, stderr=subprocess.STDOUT).returncode
        record["steps"].append({"step": name, "command": " ".join(command), "status": status})
        return status

    # the candidate's sizes, read back from the worktree's own package
    (worktree / SIZING).write_text(edit_sizing(committed_sizing(worktree), candidate.sizing))
    drawn = json.loads(output(["env", "PYTHONPATH=src", ".venv/bin/python", "-c",
                               "import json; from wolcellkit.sizing import SRAM8T as s; "
                               "print(json.dumps({'widths': s.widths(), 'ratios': s.ratios(), 'l': s.l}))"], worktree))
    record.update(drawn)

    # a failed build must not leave the last candidate's views behind
    for cell in ("sram8t", TILE):
        (worktree / f"build/gds/{cell}.gds").unlink(missing_ok=True)
        (worktree / f"build/netlist/{cell}.spice").unlink(missing_ok=True)
    built = step("bitcells", ["make", "bitcells"]) == 0
    built = built and step("tile_netlist", ["env", "PYTHONPATH=src", ".venv-hdl/bin/python", "-m",
                                            "wolcellkit.circuits.emit", TILE]) == 0
    built = built and step("tile_layout", ["env", "PYTHONPATH=src", ".venv/bin/python", "-m",
                                           "wolcellkit.layout.build", TILE]) == 0
    if built:
        emitted = netlist_widths((worktree / "build/netlist/sram8t.spice").read_text())
        if emitted != {name: round(width, 3) for name, width in drawn["widths"].items()}:
            raise StudyError(f"{candidate.name}: the emitted netlist has {emitted}, not {drawn['widths']}")
    record["built"] = built

    if built:
        out = RUNS / candidate.name
        step("drclvs", ["signoff", "run", str(CONFIG), "--only", "drc,lvs", "-j", str(jobs),
                        "--out", str(out / "drclvs")])
        for bench in benches:
            step(bench, ["signoff", "sim", str(CONFIG), bench, "-j", str(jobs), "--out", str(out / bench)])
    (folder / "run.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def margin_text(judged: Judged) -> str:
    if judged.value is None:
        return judged.note
    text = f"{judged.value:.4g} ({judged.where}, {judged.margin * 100:+.0f} %)"
    return text + (f", {judged.note}" if judged.note else "")


def evaluate(worktree: Path, candidate: Candidate, rows: dict[str, Limit]) -> dict:
    folder = worktree / RUNS / candidate.name
    try:
        record = json.loads((folder / "run.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"candidate {candidate.name} has no usable run record: {error}") from error
    if record.get("sizing") != candidate.sizing:
        raise StudyError(f"candidate {candidate.name} was run with {record.get('sizing')}, not {candidate.sizing}")
    result = {"record": record, "judged": {}, "misses": []}
    if not record.get("built"):
        result["misses"].append("not built")
        return result

    result["clean"], result["area"], failed = layout_checks(folder / "drclvs" / "report.json")
    if not result["clean"]:
        result["misses"].append(failed)
    for row, bench, margin, _ in ROWS:
        if row not in rows:
            raise StudyError(f"{CONFIG} has no row {row}")
        judged = judge(row_values(folder / bench / "spec" / "values.csv", row), rows[row], margin)
        result["judged"][row] = judged
        if not judged.holds:
            result["misses"].append(row)
    found, problems = energies(folder / "wenergy", rows["wenergy_capacitor_check"].corners)
    if problems:
        result["misses"].append(f"write energy at {len(problems)} corners")
        result["energy_problems"] = problems
    else:
        result["energy"] = found
        result["costliest"] = costliest(found)
    return result


def table(worktree: Path, listed: list[Candidate], rows: dict[str, Limit]) -> list[str]:
    results = {candidate.name: evaluate(worktree, candidate, rows) for candidate in listed}
    runs = {(result["record"]["commit"], result["record"]["signoff"], result["record"]["ngspice"])
            for result in results.values()}
    if len(runs) != 1:
        raise StudyError(f"the candidates were run at different commits or tool versions: {sorted(runs)}")
    commit, signoff, ngspice = runs.pop()
    dates = sorted({result["record"]["date"] for result in results.values()})

    lines = [f"Written by studies/sizing/energy/candidates.py from the runs in {worktree / RUNS}, made by "
             f"`candidates.py run` at worktree commit {commit} with each candidate's edit of Sram8tSizing "
             f"({signoff}, {ngspice}, {' to '.join(dates)}). Do not edit.", "",
             "# Write energy and sizing of sram8t: results", "",
             "## Sizes", "",
             "Widths in um, every length " + f"{results[listed[0].name]['record']['l']:.2f} um. "
             "The area is sram8t.area_um2 from the drc and lvs run.", "",
             "| key | Sram8tSizing | " + " | ".join(DEVICES) + " | area (um2) | DRC, LVS |",
             "|---" * (4 + len(DEVICES)) + "|"]
    for candidate in listed:
        result = results[candidate.name]
        widths = result["record"]["widths"]
        checks = ("clean" if result["clean"] else "fails") if result["record"].get("built") else "not built"
        area = f"{result['area']:.2f}" if "area" in result else ""
        lines.append(f"| {candidate.name} | `{candidate.arguments()}` | "
                     + " | ".join(f"{widths[name]:.3f}" for name in DEVICES) + f" | {area} | {checks} |")

    lines += ["", "## Rows", "",
              "Worst value of each row over its corners or samples, with the corner and the excess over "
              f"the row's limit. A corner row holds with at least {MARGIN * 100:.0f} % and a mismatch row or "
              "an energy check at its limit.", ""]
    headings = [heading for _, _, _, heading in ROWS]
    lines += ["| key | " + " | ".join(headings) + " | misses |", "|---" * (2 + len(headings)) + "|"]
    for candidate in listed:
        result = results[candidate.name]
        cells = [margin_text(result["judged"][row]) if row in result["judged"] else "" for row, _, _, _ in ROWS]
        lines.append(f"| {candidate.name} | " + " | ".join(cells) + f" | {', '.join(result['misses']) or 'none'} |")

    lines += ["", "## Write energy", "",
              "Per bit and per flip in fJ (1 to 0, then 0 to 1) and the saving against the 6T in the same run. "
              "The costliest corner is the one with the largest mean of the 8T's two flips.", "",
              "| key | 8T at tt | 6T at tt | saving at tt (%) | costliest corner | 8T there | 6T there "
              "| saving there (%) | least saving (%) |",
              "|---" * 10 + "|"]
    for candidate in listed:
        result = results[candidate.name]
        if "energy" not in result:
            reason = "no value" if result["record"].get("built") else "not built"
            lines.append(f"| {candidate.name} | " + " | ".join([reason] * 8) + " |")
            continue
        found, worst = result["energy"], result["costliest"]
        least = min(found, key=lambda corner: found[corner]["saving_pct"])

        def pair(corner: str, cell: str) -> str:
            return f"{found[corner][f'e{cell}0_fj']:.1f} / {found[corner][f'e{cell}1_fj']:.1f}"

        lines.append(f"| {candidate.name} | {pair('tt', '8t')} | {pair('tt', '6t')} | "
                     f"{found['tt']['saving_pct']:.1f} | {worst} | {pair(worst, '8t')} | {pair(worst, '6t')} | "
                     f"{found[worst]['saving_pct']:.1f} | "
                     f"{found[least]['saving_pct']:.1f} ({least}) |")

    lines += ["", "### Parts of the 8T's energy at tt", "",
              "Each part for the two flips in fJ. The column, row and cell parts are per bit, and each row "
              "line is the whole word's, driver included.", "",
              "| key | " + " | ".join(heading for _, heading in PARTS) + " |", "|---" * (1 + len(PARTS)) + "|"]
    for candidate in listed:
        result = results[candidate.name]
        if "energy" not in result:
            continue
        typical = result["energy"]["tt"]
        lines.append(f"| {candidate.name} | " + " | ".join(
            f"{typical[f'{part}0_fj']:.1f} / {typical[f'{part}1_fj']:.1f}" for part, _ in PARTS) + " |")
    return lines


def main() -> int:
    parser = argparse.ArgumentParser(description="runs the sram8t candidates in a worktree and writes results.md")
    parser.add_argument("action", choices=("run", "table", "restore"))
    parser.add_argument("--worktree", type=Path, required=True)
    parser.add_argument("--only", default="", help="candidates, with commas between them (run)")
    parser.add_argument("--benches", default=",".join(BENCHES), help="benches, with commas between them (run)")
    parser.add_argument("-j", type=int, default=2, dest="jobs")
    arguments = parser.parse_args()
    worktree = arguments.worktree.resolve()

    try:
        listed = candidates()
        if arguments.action == "restore":
            restore(worktree)
        elif arguments.action == "run":
            chosen = [name for name in arguments.only.split(",") if name]
            unknown = set(chosen) - {candidate.name for candidate in listed}
            if unknown:
                raise StudyError(f"no candidate {', '.join(sorted(unknown))}")
            benches = tuple(bench for bench in arguments.benches.split(",") if bench)
            if set(benches) - set(BENCHES):
                raise StudyError(f"no bench {', '.join(sorted(set(benches) - set(BENCHES)))}")
            try:
                for candidate in listed:
                    if not chosen or candidate.name in chosen:
                        run_candidate(worktree, candidate, benches, arguments.jobs)
            finally:
                restore(worktree)
        else:
            lines = table(worktree, listed, limits(worktree))
            RESULTS.write_text("\n".join(lines) + "\n")
            print(f"wrote {RESULTS}: {len(listed)} candidates")
    except StudyError as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

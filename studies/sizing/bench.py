"""Schematic decks of the sizing study: cell subcircuits from device tables, the signoff header of
a corner, run folders and ngspice runs over a fixed pool of workers."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from wolcellkit import kit
from wolcellkit.measure.snm import butterfly, read_curves

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "wolcellkit.limits.toml"
SNM_BENCH = ROOT / "benches" / "snm.sp"
RUNS = ROOT / "build" / "studies" / "sizing"
GENERATED = ("studies/sizing/results.md", "studies/sizing/wirings.md")
MODEL_LIB = "cornerMOSlv.lib"
BULK = {"nmos": "VSS", "pmos": "VDD"}
VALUE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")
ERROR = re.compile(r"^error|checkvalid|failed|singular|timestep too small", re.IGNORECASE | re.MULTILINE)


class RunError(RuntimeError):
    """An ngspice run that reported an error or left no results."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float


def corners(names: tuple[str, ...] | None = None) -> list[Corner]:
    """The corners of the locked limits, in their order, or the named ones."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    found = [Corner(c["name"], c["process"], float(c["temp"]), float(c["vdd"])) for c in table["corner"]]
    if names is None:
        return found
    known = {corner.name: corner for corner in found}
    missing = [name for name in names if name not in known]
    if missing:
        raise KeyError(f"no corner {', '.join(missing)} in {LIMITS.name}")
    return [known[name] for name in names]


def subcircuit(name: str, ports: tuple[str, ...], devices: tuple[tuple[str, ...], ...],
               widths: dict[str, float], l: float) -> str:
    """A cell as plain SPICE, one kit device per row of the table; bulk on VSS or VDD by kind."""
    lines = [f".subckt {name} {' '.join(ports)}"]
    for device, kind, drain, gate, source in devices:
        lines.append(f"x{device} {drain} {gate} {source} {BULK[kind]} sg13_lv_{kind} "
                     f"w={widths[device]:.3f}u l={l:.3f}u ng=1")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def header(corner: Corner, title: str) -> str:
    models = kit.kit_path() / kit.MODELS / MODEL_LIB
    return (f"* {title}: {corner.process}, {corner.vdd:g} V, {corner.temp:g} C\n"
            f".lib {models} mos_{corner.process}\n"
            ".option seed=1\n"
            f".temp {corner.temp:g}\n"
            f".param vdd={corner.vdd:g}\n"
            ".include cells.spice\n")


def single_thread(body: str) -> str:
    """The body with num_threads=1 set as the first line of its control block."""
    if body.count(".control") != 1:
        raise ValueError("a deck body needs exactly one .control block")
    return body.replace(".control", ".control\nset num_threads=1", 1)


def snm_body() -> str:
    """benches/snm.sp without its title line: both cells, hold and read curves."""
    return single_thread(SNM_BENCH.read_text().split("\n", 1)[1])


@dataclass(frozen=True)
class Job:
    folder: Path
    deck: str
    cells: str


def run(job: Job) -> Path:
    if job.folder.exists():
        shutil.rmtree(job.folder)
    job.folder.mkdir(parents=True)
    (job.folder / "cells.spice").write_text(job.cells)
    (job.folder / "run.sp").write_text(job.deck)
    shutil.copy(kit.kit_path() / kit.SPICEINIT, job.folder / ".spiceinit")

    # the shell may name another kit in PDK, and the kit's .spiceinit reads it
    env = dict(os.environ, PDK=kit.KIT)
    with open(job.folder / "run.log", "w") as log:
        status = subprocess.run([os.environ.get("NGSPICE", "ngspice"), "-b", "run.sp"], cwd=job.folder,
                                env=env, stdout=log, stderr=subprocess.STDOUT).returncode
    text = (job.folder / "run.log").read_text(errors="replace")
    found = ERROR.search(text)
    if status != 0 or found:
        reason = found.group(0) if found else f"exit status {status}"
        raise RunError(f"{job.folder}: ngspice reported {reason}")
    return job.folder


def workers() -> int:
    """Half the cores unless STUDY_JOBS says otherwise, to leave room for other jobs."""
    return max(1, int(os.environ.get("STUDY_JOBS", (os.cpu_count() or 2) // 2)))


def run_all(jobs: list[Job], count: int | None = None) -> list[Path]:
    with ThreadPoolExecutor(max_workers=count or workers()) as pool:
        return list(pool.map(run, jobs))


def values(text: str) -> dict[str, float]:
    """The name = value lines of an ngspice log (print of scalars), by lower-case name."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def read_values(folder: Path, names: tuple[str, ...]) -> dict[str, float]:
    found = values((folder / "run.log").read_text(errors="replace"))
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"{folder}: no {', '.join(missing)} in run.log")
    return {name: found[name] for name in names}


def snm(folder: Path, vdd: float) -> dict[str, float]:
    """Hold and read SNM in mV of both cells of one snm run, as benches/post/snm.py reads them."""
    found = {}
    for mode in ("hold", "read"):
        sweep_q, *forced_q = read_curves(folder / f"{mode}_q.dat")
        sweep_qb, *forced_qb = read_curves(folder / f"{mode}_qb.dat")
        for suffix, qb, q in zip(("8t", "6t"), forced_q, forced_qb):
            found[f"{mode}{suffix}"] = 1000.0 * butterfly((sweep_q, qb), (sweep_qb, q), vdd).snm
    return found


READ_CURRENT = """\
* read current: sram8t with R high, BLB at vdd and QB low; sram6t with WL high, both bitlines at
* vdd and Q low. Each figure is the current drawn from the bitline on the low side.
Vdd vdd 0 {{vdd}}
Vr r 0 {{vdd}}
Vw w 0 {{vdd}}
Vwb wb 0 0
Vwl8 wl8 0 0
Vbl8 bl8 0 {{vdd}}
Vblb8 blb8 0 {{vdd}}
x8 bl8 blb8 wl8 r w wb vdd 0 sram8t
Vwl6 wl6 0 {{vdd}}
Vbl6 bl6 0 {{vdd}}
Vblb6 blb6 0 {{vdd}}
x6 bl6 blb6 wl6 vdd 0 sram6t
.nodeset v(x8.Q)={vdd:g} v(x8.QB)=0 v(x6.Q)=0 v(x6.QB)={vdd:g}

.control
op
let icell8_ua = -i(vblb8)*1e6
let icell6_ua = -i(vbl6)*1e6
let q8 = v(x8.Q)
let qb8 = v(x8.QB)
let q6 = v(x6.Q)
let qb6 = v(x6.QB)
print icell8_ua icell6_ua q8 qb8 q6 qb6
.endc
.end
"""

READ_NAMES = ("icell8_ua", "icell6_ua", "q8", "qb8", "q6", "qb6")


def read_current_body(corner: Corner) -> str:
    return single_thread(READ_CURRENT.format(vdd=corner.vdd))


def read_current(folder: Path) -> dict[str, float]:
    """Read currents in uA; a cell that left the state it was read in counts as 0 uA."""
    found = read_values(folder, READ_NAMES)
    return {"icell8t": found["icell8_ua"] if found["q8"] > found["qb8"] else 0.0,
            "icell6t": found["icell6_ua"] if found["qb6"] > found["q6"] else 0.0}

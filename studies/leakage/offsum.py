import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from wolcellkit import devices, kit
from wolcellkit.provenance import stamp
from wolcellkit.measure.read import BenchError, check_stored, drawn, read_point

CELL = "sram8t"
VALUES = (1, 0)
TERMINALS = ("d", "g", "s", "b")
# the lines held at vdd in hold, which the bench adds
HIGH = ("vdd", "bl", "blb", "w")
RUNS = Path("build/studies/leakage/offsum")
DATA = "lone_op.dat"
GENERATED = ("studies/leakage/offsum.md", "studies/leakage/results.md")

# an off device has its gate this close to its source and at least vdd/2 across its channel
GATE_SLACK = 0.05

KEY = r"n(\d+)_([a-z0-9]+)_([dgsb])_(\S+)"
LEVEL = re.compile(rf"v\({KEY}\)")
BRANCH = re.compile(rf"v{KEY}#branch")
CHANNEL = re.compile(r"ids(\d+)_([a-z0-9]+)")
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
ERROR = re.compile(r"^error|failed|singular|no convergence", re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Device:
    name: str
    nets: tuple[str, str, str, str]  # drain, gate, source, bulk, in lower case
    model: str
    params: tuple[str, ...]


@dataclass(frozen=True)
class Lone:
    value: int
    name: str
    nets: dict[str, str]  # by terminal
    volts: dict[str, float]
    into: dict[str, float]  # amperes into each terminal
    channel: float  # amperes through the channel, unsigned


@dataclass(frozen=True)
class Sums:
    off: tuple[str, ...]
    offsum: float
    fullsum: float
    residual: float  # largest current left at a net that is no port


# extracted netlist

def read_text(path: Path) -> str:
    if not path.is_file():
        raise BenchError(f"no file {path}")
    try:
        return path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise BenchError(f"{path} is not a text file: {error}") from error


def logical_lines(text: str) -> list[str]:
    joined: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return [line.strip() for line in joined if line.strip() and not line.lstrip().startswith("*")]


def device_line(line: str) -> Device:
    words = line.split()
    positional = 0
    while positional < len(words) and "=" not in words[positional]:
        positional += 1
    if positional != 6 or any("=" not in word for word in words[positional:]):
        raise BenchError(f"not a four-terminal device line: {line}")
    nets = tuple(net.lower() for net in words[1:5])
    return Device(words[0], nets, words[5].lower(), tuple(words[6:]))  # type: ignore[arg-type]


def cell_devices(text: str, cell: str = CELL) -> list[Device]:
    """The devices of one subcircuit. Capacitors are dropped because they carry no DC current."""
    found: list[Device] = []
    inside = seen = False
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and inside:
            raise BenchError(f"subcircuit {cell} has no .ends ahead of {line}")
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            if seen:
                raise BenchError(f"the netlist holds subcircuit {cell} twice")
            inside = seen = True
        elif head.startswith(".ends") and inside:
            inside = False
        elif inside and head.startswith("x"):
            found.append(device_line(line))
        elif inside and not head.startswith("c"):
            raise BenchError(f"{cell}: {words[0]} is neither a kit device nor a capacitor: {line}")
    if not seen:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    if inside:
        raise BenchError(f"subcircuit {cell} has no .ends")
    if not found:
        raise BenchError(f"subcircuit {cell} holds no devices")
    return found


def assign(found: list[Device], table=devices.SRAM8T_DEVICES) -> dict[str, Device]:
    """Each row of the device table with the one extracted device that fits it. Extraction names
    devices X0, X1 and so on and may swap drain and source, so a device fits by its model, gate,
    bulk and channel ends."""
    assigned = {}
    for name, kind, drain, gate, source in table:
        bulk = "vss" if kind == "nmos" else "vdd"
        fits = [device for device in found
                if device.model == f"sg13_lv_{kind}" and device.nets[1] == gate.lower() and device.nets[3] == bulk
                and {device.nets[0], device.nets[2]} == {drain.lower(), source.lower()}]
        if len(fits) != 1:
            raise BenchError(f"{len(fits)} extracted devices fit {name} ({kind}, {drain} {gate} {source}), 1 expected")
        assigned[name] = fits[0]
    left = [device.name for device in found if all(device is not other for other in assigned.values())]
    if left:
        raise BenchError(f"extracted {', '.join(left)} fit no device of the table")
    return assigned


# bias and deck

def header(run_deck: str) -> list[str]:
    """The models, corner, temperature and parameters that signoff put ahead of the cells, title dropped."""
    lines = run_deck.splitlines()
    if ".include cells.spice" not in lines:
        raise BenchError("run.sp has no line .include cells.spice ending signoff's header")
    found = lines[1:lines.index(".include cells.spice")]
    if not any(line.lower().startswith(".lib") for line in found):
        raise BenchError("run.sp's header names no model library")
    if any(line.lower().startswith(".lib") and line.lower().endswith("mismatch") for line in found):
        raise BenchError("run.sp is a mismatch sample, whose draws a lone device does not repeat")
    return found


def bias(path: Path, nets: set[str], ports=devices.SRAM8T_PORTS) -> dict[int, dict[str, float]]:
    """Each net's level in the bench's 8T instance of each stored value. vss is node 0 there."""
    port_nets = {port.lower() for port in ports}
    names = {}
    for value in VALUES:
        for net in sorted(nets - {"vss"}):
            names[(value, net)] = f"v({net}8q{value})" if net in port_nets else f"v(x8q{value}.{net})"
    point = read_point(path, tuple(names.values()))
    levels: dict[int, dict[str, float]] = {value: {"vss": 0.0} for value in VALUES}
    for (value, net), name in names.items():
        levels[value][net] = point[name]
    return levels


def node(value: int, name: str, terminal: str, net: str) -> str:
    return f"n{value}_{name}_{terminal}_{net}".lower()


def lone_deck(title: str, head: list[str], cell: dict[str, Device], levels: dict[int, dict[str, float]]) -> str:
    lines = [f"* {title}"] + head + ["", "* every terminal on an ideal source at its net's level in the bench"]
    saved = []
    for value in VALUES:
        lines += ["", f"* stored {value}"]
        for name, device in cell.items():
            nodes = [node(value, name, terminal, net) for terminal, net in zip(TERMINALS, device.nets)]
            for terminal_node, net in zip(nodes, device.nets):
                lines.append(f"v{terminal_node} {terminal_node} 0 {levels[value][net]!r}")
                saved += [f"v({terminal_node})", f"v{terminal_node}#branch"]
            lines.append(f"x{value}_{name.lower()} {' '.join(nodes)} {device.model} {' '.join(device.params)}")

    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "op"]
    lines.append("* the kit's subcircuit holds one psp instance named after the model")
    for value in VALUES:
        for name, device in cell.items():
            channel = f"ids{value}_{name.lower()}"
            lines.append(f"let {channel} = @n.x{value}_{name.lower()}.n{device.model}[ids]")
            saved.append(channel)
    lines.append(f"wrdata {DATA} " + saved[0])
    lines += ["+ " + " ".join(saved[start:start + 8]) for start in range(1, len(saved), 8)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def prepare(folder: Path, cell: str = CELL, table=devices.SRAM8T_DEVICES, ports=devices.SRAM8T_PORTS) -> str:
    """The lone-device deck for one leakage bench run folder."""
    head = header(read_text(folder / "run.sp"))
    found = assign(cell_devices(read_text(folder / "cells.spice"), cell), table)
    levels = bias(folder / "leakage_bias.dat", {net for device in found.values() for net in device.nets}, ports)
    if not {"q", "qb", "vdd"} <= set(levels[1]):
        raise BenchError(f"{cell} has no nets q, qb and vdd to check its stored value by")
    for value in VALUES:
        check_stored(cell, value, levels[value]["q"], levels[value]["qb"], levels[value]["vdd"])
    return lone_deck(f"offsum: each device of {cell} alone, at the bias of {folder}", head, found, levels)


def run(deck: str, out: Path) -> Path:
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / "run.sp").write_text(deck)
    shutil.copy(kit.kit_path() / kit.SPICEINIT, out / ".spiceinit")

    # the shell may name another kit in PDK, and the kit's .spiceinit reads it
    environment = dict(os.environ, PDK=kit.KIT)
    with open(out / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=out, env=environment, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    found = ERROR.search((out / "run.log").read_text(errors="replace"))
    if status != 0 or found:
        raise BenchError(f"{out}: ngspice reported {found[0] if found else f'exit status {status}'}")
    return out / DATA


# currents

def header_names(path: Path) -> tuple[str, ...]:
    lines = [line for line in read_text(path).splitlines() if not line.lstrip().startswith("#")]
    if not lines:
        raise BenchError(f"{path} has no header line naming its columns")
    return tuple(lines[0].split())


def read_lone(path: Path) -> list[Lone]:
    """The lone devices of a lone-device run, from the names and values of its columns."""
    names = [name for name in header_names(path)
             if LEVEL.fullmatch(name) or BRANCH.fullmatch(name) or CHANNEL.fullmatch(name)]
    point = read_point(path, tuple(names))
    parts: dict[tuple[int, str], dict] = {}
    for name, amount in point.items():
        if match := CHANNEL.fullmatch(name):
            parts.setdefault((int(match[1]), match[2]), {})["channel"] = abs(amount)
            continue
        match = LEVEL.fullmatch(name) or BRANCH.fullmatch(name)
        value, device, terminal, net = int(match[1]), match[2], match[3], match[4]
        entry = parts.setdefault((value, device), {})
        if entry.setdefault("nets", {}).setdefault(terminal, net) != net:
            raise BenchError(f"{path}: terminal {terminal} of {device} storing {value} is on two nets")
        if name.startswith("v("):
            entry.setdefault("volts", {})[terminal] = amount
        else:
            entry.setdefault("into", {})[terminal] = drawn(amount)
    if not parts:
        raise BenchError(f"{path} holds no lone device")
    found = []
    for (value, device), entry in sorted(parts.items(), key=lambda item: (-item[0][0], item[0][1])):
        for key in ("volts", "into"):
            missing = [terminal for terminal in TERMINALS if terminal not in entry.get(key, {})]
            if missing:
                raise BenchError(f"{path}: {device} storing {value} lacks the {key} of terminal {', '.join(missing)}")
        if "channel" not in entry:
            raise BenchError(f"{path}: {device} storing {value} lacks its channel current")
        found.append(Lone(value, device, entry["nets"], entry["volts"], entry["into"], entry["channel"]))
    return found


def is_off(lone: Lone, kind: str, vdd: float) -> bool:
    """Gate at the source's level and at least vdd/2 from drain to source. An NMOS's source is its
    lower channel end and a PMOS's its higher."""
    ends = sorted((lone.volts["d"], lone.volts["s"]))
    source = ends[0] if kind == "nmos" else ends[1]
    return abs(lone.volts["g"] - source) <= GATE_SLACK and ends[1] - ends[0] >= vdd / 2


def sums(lones: list[Lone], value: int, table=devices.SRAM8T_DEVICES, ports=devices.SRAM8T_PORTS) -> Sums:
    kinds = {name.lower(): kind for name, kind, *_ in table}
    held = [lone for lone in lones if lone.value == value]
    if {lone.name for lone in held} != set(kinds):
        raise BenchError(f"the lone devices storing {value} are {sorted(lone.name for lone in held)}, "
                         f"not those of the table {sorted(kinds)}")
    levels = {lone.nets[terminal]: lone.volts[terminal] for lone in held for terminal in TERMINALS}
    port_nets = {port.lower() for port in ports}
    for net in ("vdd",) + tuple(net for net in HIGH if net in port_nets):
        if net not in levels:
            raise BenchError(f"no lone device storing {value} has a terminal on {net}")

    off = tuple(lone.name for lone in held if is_off(lone, kinds[lone.name], levels["vdd"]))
    offsum = sum(lone.channel for lone in held if lone.name in off)
    fullsum = sum(lone.into[terminal] for lone in held for terminal in TERMINALS if lone.nets[terminal] in HIGH)
    inner: dict[str, float] = {}
    for lone in held:
        for terminal in TERMINALS:
            if lone.nets[terminal] not in port_nets:
                inner[lone.nets[terminal]] = inner.get(lone.nets[terminal], 0.0) + lone.into[terminal]
    residual = max((abs(current) for current in inner.values()), default=0.0)
    return Sums(off, offsum, fullsum, residual)


def bench_figures(path: Path) -> dict[str, float]:
    """The name = number lines of the bench's post.log."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        try:
            number = float(match[2])
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise BenchError(f"{path}: {line.strip()} is not a number")
        if match[1] in found:
            raise BenchError(f"{path} prints {match[1]} twice")
        found[match[1]] = number
    return found


def cell_leakage(path: Path, value: int) -> float:
    """The bench's ileak_qV_na, amperes."""
    name = f"ileak_q{value}_na"
    found = bench_figures(path)
    if name not in found:
        raise BenchError(f"{path} prints no {name}")
    return found[name] * 1e-9


# report

def picoamperes(amperes: float) -> str:
    return f"{amperes * 1e12:.2f}"


def temperature(folder: Path) -> str:
    for line in header(read_text(folder / "run.sp")):
        if line.lower().startswith(".temp"):
            return f"{line.split()[1]} C"
    raise BenchError(f"{folder / 'run.sp'} sets no temperature")


def rows(label: str, lones: list[Lone], log: Path) -> list[str]:
    found = []
    for value in VALUES:
        cell = cell_leakage(log, value)
        result = sums(lones, value)
        off = ", ".join(device.upper() for device in result.off)
        found.append(f"| {label} | {value} | {picoamperes(cell)} | {picoamperes(result.fullsum)} "
                     f"({result.fullsum / cell * 100:.1f} %) | {picoamperes(result.offsum)} "
                     f"({result.offsum / cell * 100:.1f} %) | {off} | {result.residual * 1e15:.2f} |")
    return found


def devices_table(lones: list[Lone]) -> list[str]:
    found = ["| stored | device | channel (pA) | drawn from VDD, BL, BLB and W (pA) | into the gate (pA) |",
             "|---" * 5 + "|"]
    for lone in lones:
        high = sum(lone.into[terminal] for terminal in TERMINALS if lone.nets[terminal] in HIGH)
        found.append(f"| {lone.value} | {lone.name.upper()} | {picoamperes(lone.channel)} | {picoamperes(high)} "
                     f"| {picoamperes(lone.into['g'])} |")
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description="every device of the 8T alone at the bias of leakage bench runs")
    parser.add_argument("folders", nargs="+", type=Path, help="run folders of the leakage bench")
    parser.add_argument("--write", type=Path, help="the Markdown file to write, beside the printed table")
    parser.add_argument("--bench", default="", help="the command that made the run folders, for --write")
    arguments = parser.parse_args()

    names = [folder.name for folder in arguments.folders]
    if len(set(names)) != len(names):
        print("offsum: two run folders share a name, and so would their lone-device runs", file=sys.stderr)
        return 1
    table = ["| run | stored | cell (pA) | full sum (pA) | off-current sum (pA) | off devices | residual (fA) |",
             "|---" * 7 + "|"]
    details = []
    try:
        for folder in arguments.folders:
            data = run(prepare(folder), RUNS / folder.name)
            lones = read_lone(data)
            label = f"{folder.name}, {temperature(folder)}"
            table += rows(label, lones, folder / "post.log")
            details += ["", f"Each device alone at the bias of {label}:", ""] + devices_table(lones)
    except (BenchError, kit.KitError) as error:
        print(f"offsum: {error}", file=sys.stderr)
        return 1

    print("\n".join(table + details))
    if arguments.write:
        command = " ".join(["studies/leakage/offsum.py"] + [str(folder) for folder in arguments.folders])
        source = f"`{arguments.bench}`" if arguments.bench else "a run of the leakage bench"
        text = [f"Written by `{command}`, {stamp('studies/leakage', GENERATED)}, on the run folders of {source}. Do not edit.",
                "", "# Hold leakage against its lone devices", "",
                "Currents of sram8t at 1.2 V. The cell figure is the bench's ileak_q1_na or ileak_q0_na, all "
                "current drawn from VDD, BL, BLB and W. The full sum adds every lone terminal current drawn "
                "from those lines, and the off-current sum the channel currents of the off devices. The "
                "residual is the largest current that the lone devices' terminals leave at one of the nets "
                "Q, QB, a and b. A negative gate current leaves the device through its gate.", ""] + table + details
        arguments.write.write_text("\n".join(text) + "\n")
        print(f"wrote {arguments.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

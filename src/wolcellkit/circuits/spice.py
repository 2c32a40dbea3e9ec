"""Reads an emitted SPICE netlist back: one subcircuit's ports and its instances.

Continuation lines ('+') are joined first. A missing file, a missing subcircuit or one without
.ENDS raises SpiceError.
"""

from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path


class SpiceError(RuntimeError):
    """A netlist cannot be read as expected."""


@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple[str, ...]
    model: str
    params: dict[str, str]


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple[str, ...]
    instances: tuple[Instance, ...]


def _lines(text: str) -> list[str]:
    joined: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise SpiceError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_subckt(path: str | Path, name: str) -> Subckt:
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no netlist at {path}")
    lines = _lines(path.read_text())
    start = [i for i, line in enumerate(lines)
             if line.split()[0].lower() == ".subckt" and len(line.split()) > 1 and line.split()[1] == name]
    if len(start) != 1:
        raise SpiceError(f"{path} defines .SUBCKT {name} {len(start)} times; once is expected")
    ports = tuple(lines[start[0]].split()[2:])
    instances: list[Instance] = []
    for line in lines[start[0] + 1:]:
        words = line.split()
        if words[0].lower() == ".ends":
            return Subckt(name, ports, tuple(instances))
        if words[0].startswith("."):
            raise SpiceError(f"{path}: {words[0]} inside .SUBCKT {name}")
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) < 2:
            raise SpiceError(f"{path}: instance line '{line}' has no nodes and model")
        instances.append(Instance(words[0], tuple(positional[:-1]), positional[-1],
                                  {k: v.strip("'") for k, v in params.items()}))
    raise SpiceError(f"{path}: .SUBCKT {name} has no .ENDS")

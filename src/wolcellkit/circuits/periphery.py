from __future__ import annotations

from wolcellkit.circuits.prims import table_module
from wolcellkit.periphery import CELLS as TABLES, Cell


def rows(cell: Cell):
    """One row a finger, never m=."""
    for device in cell.devices:
        for finger in range(device.fingers):
            name = device.name if device.fingers == 1 else f"{device.name}_{finger}"
            yield name, device.kind, device.drain, device.gate, device.source, device.w, device.l


def module(cell: Cell):
    return table_module(cell.name, cell.ports, rows(cell))


CELLS = {name: (lambda cell=cell: module(cell)) for name, cell in TABLES.items()}

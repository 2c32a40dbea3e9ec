"""Schematics of the demonstration tiles: 2 x 2 instances of the 8T or the 6T cell.

Instance rRcC sits in row R and column C of the layout. Its bitlines are the column's and its row
lines the row's; every instance shares VDD and VSS.
"""

from __future__ import annotations

from wolcellkit.circuits import bitcell
from wolcellkit.devices import COLUMN_PORTS, SRAM6T_PORTS, SRAM8T_PORTS, SUPPLIES, tile_ports

ROWS = COLUMNS = 2


def tile(name: str, cell, ports: tuple[str, ...], rows: int = ROWS, cols: int = COLUMNS):
    import hdl21 as h

    module = h.Module(name=name)
    for port in tile_ports(ports, rows, cols):
        module.add(h.Port(name=port))

    # one instance each, never m=, which ngspice can drop on a subcircuit
    for row in range(rows):
        for column in range(cols):
            nets = {}
            for port in ports:
                if port in SUPPLIES:
                    nets[port] = getattr(module, port)
                elif port in COLUMN_PORTS:
                    nets[port] = getattr(module, f"{port}{column}")
                else:
                    nets[port] = getattr(module, f"{port}{row}")
            module.add(cell()(**nets), name=f"r{row}c{column}")
    return module


def sram8t_2x2():
    return tile("prim_tile_sram8t_2x2", bitcell.sram8t(), SRAM8T_PORTS)


def sram6t_2x2():
    return tile("prim_tile_sram6t_2x2", bitcell.sram6t(), SRAM6T_PORTS)


CELLS = {"prim_tile_sram8t_2x2": sram8t_2x2, "prim_tile_sram6t_2x2": sram6t_2x2}

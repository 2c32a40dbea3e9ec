"""Port lists and device tables of the 6T and 8T cells, and the ports of their tiles, read by both
circuits/ and layout/.

Each device is (name, kind, drain, gate, source); NMOS bulk is on VSS and PMOS n-well on VDD. The
8T wiring is the architecture's section 3: the PMOS cut P3 sits in Q's pull-up, the NMOS cut N5 in
QB's pull-down.
"""

SRAM6T_PORTS = ("BL", "BLB", "WL", "VDD", "VSS")
SRAM6T_DEVICES = (
    ("PU1", "pmos", "Q", "QB", "VDD"),
    ("PD1", "nmos", "Q", "QB", "VSS"),
    ("PU2", "pmos", "QB", "Q", "VDD"),
    ("PD2", "nmos", "QB", "Q", "VSS"),
    ("AX1", "nmos", "BL", "WL", "Q"),
    ("AX2", "nmos", "BLB", "WL", "QB"),
)

SRAM8T_PORTS = ("BL", "BLB", "WL", "R", "W", "WB", "VDD", "VSS")
SRAM8T_DEVICES = (
    ("P2", "pmos", "a", "QB", "VDD"),
    ("P3", "pmos", "Q", "WB", "a"),
    ("N2", "nmos", "Q", "QB", "VSS"),
    ("P1", "pmos", "QB", "Q", "VDD"),
    ("N5", "nmos", "QB", "W", "b"),
    ("N1", "nmos", "b", "Q", "VSS"),
    ("N3", "nmos", "BL", "WL", "Q"),
    ("N4", "nmos", "BLB", "R", "QB"),
)

# Tiles of a cell: bitlines are numbered by column and row lines by row, and the supplies are shared.
COLUMN_PORTS = ("BL", "BLB")
SUPPLIES = ("VDD", "VSS")


def tile_ports(ports: tuple[str, ...], rows: int, cols: int) -> tuple[str, ...]:
    """A tile's ports: the column ports column by column, the row ports row by row, then the supplies."""
    row_ports = [port for port in ports if port not in COLUMN_PORTS + SUPPLIES]
    found = [f"{port}{column}" for column in range(cols) for port in COLUMN_PORTS if port in ports]
    found += [f"{port}{row}" for row in range(rows) for port in row_ports]
    return tuple(found + [port for port in SUPPLIES if port in ports])

"""Port lists and device tables of the 6T and 8T cells, read by both circuits/ and layout/.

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

"""Device tables of the 8x8 block's periphery cells, read by circuits/ and layout/.

Each device is (name, kind, drain, gate, source, w, l, fingers), w a finger's width in um. NMOS
bulk is on VSS and PMOS n-well on VDD. Gates are built from the helpers below, so a table lists
every transistor in the order in which the layout places it.
"""

from __future__ import annotations

from dataclasses import dataclass

from wolcellkit.primitives import bulk as bulk_of

L = 0.13


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    w: float
    l: float = L
    fingers: int = 1


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]

    def nets(self) -> list[str]:
        found: list[str] = []
        for device in self.devices:
            for net in (device.drain, device.gate, device.source):
                if net not in found:
                    found.append(net)
        return found


def line(*gates: list[Device]) -> tuple[Device, ...]:
    """The gates in layout order, every second one turned round, so that neighbouring gates put
    their PMOS side by side in one well and their NMOS side by side."""
    found: list[Device] = []
    for k, gate in enumerate(gates):
        found += gate[::-1] if k % 2 else gate
    return tuple(found)


def inv(name: str, a: str, y: str, wn: float, wp: float, ln: float = L, lp: float = L,
        fn: int = 1, fp: int = 1) -> list[Device]:
    return [Device(f"{name}n", "nmos", y, a, "VSS", wn, ln, fn),
            Device(f"{name}p", "pmos", y, a, "VDD", wp, lp, fp)]


def nand(name: str, inputs: tuple[str, ...], y: str, wn: float, wp: float, fn: int = 1,
         fp: int = 1) -> list[Device]:
    """NMOS in series from y down to VSS, first input on top; PMOS in parallel."""
    found = []
    upper = y
    for k, a in enumerate(inputs):
        lower = "VSS" if k == len(inputs) - 1 else f"{name}_{k}"
        found.append(Device(f"{name}n{k}", "nmos", upper, a, lower, wn, L, fn))
        upper = lower
    found += [Device(f"{name}p{k}", "pmos", y, a, "VDD", wp, L, fp) for k, a in enumerate(inputs)]
    return found


def nor(name: str, inputs: tuple[str, ...], y: str, wn: float, wp: float) -> list[Device]:
    """PMOS in series from VDD down to y, first input at VDD; NMOS in parallel."""
    found = [Device(f"{name}n{k}", "nmos", y, a, "VSS", wn) for k, a in enumerate(inputs)]
    upper = "VDD"
    for k, a in enumerate(inputs):
        lower = y if k == len(inputs) - 1 else f"{name}_{k}"
        found.append(Device(f"{name}p{k}", "pmos", lower, a, upper, wp))
        upper = lower
    return found


def clocked_inv(name: str, a: str, y: str, on: str, onb: str, wn: float, wp: float) -> list[Device]:
    """Inverter from a to y that drives only while on is high (onb low): data devices at the rails."""
    return [Device(f"{name}n1", "nmos", f"{name}_n", a, "VSS", wn),
            Device(f"{name}n2", "nmos", y, on, f"{name}_n", wn),
            Device(f"{name}p2", "pmos", y, onb, f"{name}_p", wp),
            Device(f"{name}p1", "pmos", f"{name}_p", a, "VDD", wp)]


# column cells
PRECHARGE = Cell("sram_precharge", ("BL", "BLB", "PCB", "VDD"), (
    Device("PBL", "pmos", "BL", "PCB", "VDD", 1.5),
    Device("PEQ", "pmos", "BL", "PCB", "BLB", 0.5),
    Device("PBLB", "pmos", "BLB", "PCB", "VDD", 1.5),
))

WDRIVER = Cell("sram_wdriver", ("BL", "BLB", "D", "DB", "WEN", "VSS"), (
    Device("NBL1", "nmos", "nbl", "DB", "VSS", 1.0, L, 2),
    Device("NBL0", "nmos", "BL", "WEN", "nbl", 1.0, L, 2),
    Device("NBLB0", "nmos", "BLB", "WEN", "nblb", 1.0, L, 2),
    Device("NBLB1", "nmos", "nblb", "D", "VSS", 1.0, L, 2),
))

READOUT = Cell("sram_readout", ("BLB", "SAE", "DOUT", "VDD", "VSS"), line(
    inv("S", "BLB", "SN", 0.15, 1.0),
    inv("E", "SAE", "SAEB", 0.3, 0.6),
    clocked_inv("I", "SN", "X", "SAE", "SAEB", 0.6, 0.6),
    inv("F", "X", "DOUT", 0.3, 0.6),
    clocked_inv("B", "DOUT", "X", "SAEB", "SAE", 0.15, 0.15),
))

# row cell: W falls for the cut on the NAND's series NMOS, and returns on its small PMOS, so that
# its edge is slow; WB, WL and R are NAND and inverter pairs
ROWDRIVER = Cell("sram_rowdrv", ("SEL", "PWB", "PW", "PWL", "PR", "W", "WB", "WL", "R", "VDD", "VSS"), line(
    nand("AB", ("SEL", "PWB"), "wbn", 0.3, 0.3), inv("OB", "wbn", "WB", 0.5, 1.0),
    nand("AW", ("SEL", "PW"), "W", 1.0, 1.0, fp=2),
    nand("AL", ("SEL", "PWL"), "wln", 0.3, 0.3), inv("OL", "wln", "WL", 0.5, 1.0),
    nand("AR", ("SEL", "PR"), "rn", 0.3, 0.3), inv("OR", "rn", "R", 1.0, 1.0, fp=2),
))

# positive-edge flip-flop: clocked-inverter master, open while CLK is low, and slave. The slave opens
# on CLK and ckb, one inverter ahead of the master's closing, to shorten the clock-to-output; the
# hold time grows by that inverter. The clock inverters stand between master and slave to keep
# their lines short.
DFF = Cell("sram_dff", ("D", "CLK", "Q", "QB", "VDD", "VSS"), line(
    clocked_inv("M1", "D", "ma", "ckb", "ck", 0.3, 0.6),
    inv("M2", "ma", "mb", 0.3, 0.6),
    clocked_inv("M3", "mb", "ma", "ck", "ckb", 0.15, 0.15),
    inv("C1", "CLK", "ckb", 0.6, 1.2), inv("C2", "ckb", "ck", 0.6, 1.2),
    clocked_inv("S1", "mb", "sa", "CLK", "ckb", 0.45, 1.0),
    inv("S2", "sa", "Q", 1.0, 1.0, fp=2),
    clocked_inv("S3", "Q", "sa", "ckb", "ck", 0.15, 0.15),
    inv("S4", "Q", "QB", 0.3, 0.6),
))



# control: stage k of the chain inverts stage k - 1. The rising wave of RUN is slow (odd stages pull
# down through a long NMOS, even ones pull up through a long PMOS). When RUN falls, every even tap is
# cleared at once and every odd tap but the first a few gates later, so that no window can open while the chain
# clears and the next cycle can start at once. A window from tap a to tap b is the AND of the even
# tap a and the odd tap b.
STAGE_L = 0.13
EDGE_L = 0.4
TAPS = {"A": 2, "B": 2, "C": 2, "D": 5, "E": 7, "F": 9, "J": 11, "G": 13, "S": 4, "H": 13}


def skewed_inv(k: int, a: str, y: str, name: str, l: float) -> list[Device]:
    if k % 2:
        return inv(name, a, y, 0.15, 0.3, ln=l)
    return inv(name, a, y, 0.3, 0.15, lp=l)


def chain_stage(k: int, a: str, y: str) -> list[Device]:
    name = f"T{k}"
    if k == 1:
        return skewed_inv(k, a, y, name, STAGE_L)
    if k % 2:
        # NAND of the tap and the late RUN: slow down, fast up
        return [Device(f"{name}n0", "nmos", y, a, f"{name}_0", 0.15, STAGE_L),
                Device(f"{name}n1", "nmos", f"{name}_0", "runlate", "VSS", 0.3),
                Device(f"{name}p0", "pmos", y, a, "VDD", 0.3),
                Device(f"{name}p1", "pmos", y, "runlate", "VDD", 0.3)]
    # NOR of the tap and RUN inverted: slow up, fast down
    return [Device(f"{name}n0", "nmos", y, a, "VSS", 0.3),
            Device(f"{name}n1", "nmos", y, "nrun", "VSS", 0.3),
            Device(f"{name}p0", "pmos", y, a, f"{name}_0", 0.15, STAGE_L),
            Device(f"{name}p1", "pmos", f"{name}_0", "nrun", "VDD", 0.6)]


def check_taps(taps: dict[str, int]) -> None:
    for key in "ABCDEFJGSH":
        if key not in taps:
            raise ValueError(f"control: tap {key} is missing")
    for key in "ABCS":
        if taps[key] % 2:
            raise ValueError(f"control: tap {key} opens a window, so it must be an even stage, not {taps[key]}")
    for key in "DEFJGH":
        if taps[key] % 2 == 0:
            raise ValueError(f"control: tap {key} closes a window, so it must be an odd stage, not {taps[key]}")
    order = [taps[key] for key in "CDEFG"]
    if not (2 <= taps["A"] <= taps["B"] <= taps["C"] and all(a < b for a, b in zip(order, order[1:]))
            and taps["F"] <= taps["J"] < taps["G"] <= taps["H"]
            and taps["C"] < taps["S"] < taps["E"]):
        raise ValueError(f"control: taps out of order: {taps}")


def control(taps: dict[str, int] = TAPS) -> Cell:
    check_taps(taps)
    t = {k: f"t{k}" for k in range(1, max(taps.values()) + 1)}
    t[0] = "run"
    gates: list[list[Device]] = []

    # start on the rising edge of CLK, stop at tap H
    gates += [skewed_inv(1, "CLK", "k1", "K1", EDGE_L), skewed_inv(2, "k1", "k2", "K2", EDGE_L)]
    gates += [skewed_inv(3, "k2", "k3", "K3", EDGE_L)]
    gates += [nand("KS", ("CLK", "k3"), "startb", 0.3, 0.3)]
    gates += [nand("RS", ("startb", "runb"), "run", 0.45, 0.9)]
    gates += [nand("RR", ("run", f"v{taps['H']}"), "runb", 0.3, 0.3)]

    # runlate rises with run and falls two gates after it
    gates += [inv("P0", "run", "p0", 0.3, 0.6), inv("P1", "p0", "p1", 0.6, 1.2)]
    gates += [inv("Q0", "p1", "nrun", 1.0, 1.0, fp=2), inv("Q1", "nrun", "rund", 0.15, 0.3)]
    gates += [nor("Q2", ("run", "rund"), "nrunlate", 0.3, 0.6), inv("Q3", "nrunlate", "runlate", 1.0, 1.0, fp=2)]

    # every tap that leaves the chain does so through two inverters beside it, so that the long
    # line to the windows never loads a stage
    used = {taps[key] for key in "ABCDEFJGSH"}
    for k in range(1, max(taps.values()) + 1):
        gates += [chain_stage(k, t[k - 1], t[k])]
        if k in used:
            gates += [inv(f"U{k}", t[k], f"u{k}", 0.3, 0.6), inv(f"V{k}", f"u{k}", f"v{k}", 1.0, 1.0, fp=2)]
    t = {k: f"v{k}" for k in used}

    # windows and their drivers
    A, B, C, D, E, F, J, G, S = (t[taps[key]] for key in "ABCDEFJGS")
    gates += [inv("WI", "WE", "web", 0.15, 0.3)]
    gates += [nand("NP", (A, G), "pcn", 0.3, 0.3), inv("OP", "pcn", "PCB", 1.0, 1.0, fp=2)]
    gates += [nand("NE", ("WE", B, J), "wenn", 0.45, 0.3), inv("OE", "wenn", "WEN", 1.0, 1.0, fn=2, fp=3)]
    gates += [nand("NB", ("WE", B, D), "pwbn", 0.45, 0.3), inv("OB", "pwbn", "PWB", 0.3, 0.6)]
    gates += [nand("NW", ("WE", B, E), "pwn", 0.45, 0.3), inv("OW", "pwn", "PW", 0.6, 1.2)]
    # the accesses open two inverters after tap C, which is the cut's tap B, because W's own path
    # through the row driver is the slower one
    gates += [inv("CD1", C, "cd1", 0.3, 0.6), inv("CD2", "cd1", "cd", 0.6, 1.2)]
    gates += [nand("NL", ("WE", "cd", F), "pwln", 0.45, 0.3), inv("OL", "pwln", "PWL", 0.3, 0.6)]
    gates += [nand("NR", ("cd", F), "prn", 0.3, 0.3), inv("OR", "prn", "PR", 0.3, 0.6)]
    gates += [nand("NS", ("web", S, F), "saen", 0.45, 0.3), inv("OS", "saen", "SAE", 1.0, 1.0, fp=2)]
    return Cell("sram_control", ("CLK", "WE", "PCB", "WEN", "PWB", "PW", "PWL", "PR", "SAE", "VDD", "VSS"),
                line(*gates))


CONTROL = control()
CELLS = {cell.name: cell for cell in (PRECHARGE, WDRIVER, READOUT, ROWDRIVER, DFF, CONTROL)}

"""The two wirings of the 8T that the cell does not use, at the six extreme corners: P3 in Q's
pull-down, and both accesses on Q with write 1 through an NMOS. Writes studies/sizing/wirings.md.

Run from the project's root: PYTHONPATH=src .venv/bin/python studies/sizing/wirings.py
"""

from __future__ import annotations

import sys
import time
from pathlib import Path

import bench
from wolcellkit import devices
from wolcellkit.provenance import stamp
from wolcellkit.sizing import SRAM6T, SRAM8T

OUT = Path(__file__).resolve().parent / "wirings.md"
FOLDER = bench.RUNS / "wirings"
CORNERS = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PORTS = devices.SRAM8T_PORTS

# P3 between Q and N2, so that Q's pull-down passes its 0 through a PMOS; P2 alone pulls Q up
P3_IN_PULLDOWN = (
    ("P2", "pmos", "Q", "QB", "VDD"),
    ("P3", "pmos", "a", "WB", "Q"),
    ("N2", "nmos", "a", "QB", "VSS"),
    ("P1", "pmos", "QB", "Q", "VDD"),
    ("N5", "nmos", "QB", "W", "b"),
    ("N1", "nmos", "b", "Q", "VSS"),
    ("N3", "nmos", "BL", "WL", "Q"),
    ("N4", "nmos", "BLB", "R", "QB"),
)

# N4 moved onto Q; the cuts stay where the cell has them, so write 1 is ratioed against N2
ACCESS_ON_Q = tuple(row if row[0] != "N4" else ("N4", "nmos", "BLB", "R", "Q") for row in devices.SRAM8T_DEVICES)

# N4 on Q and N5 moved into Q's pull-down, so that W low and WB high leave Q to its accesses alone
ACCESS_ON_Q_CUT = (
    ("P2", "pmos", "a", "QB", "VDD"),
    ("P3", "pmos", "Q", "WB", "a"),
    ("N2", "nmos", "Q", "QB", "c"),
    ("N5", "nmos", "c", "W", "VSS"),
    ("P1", "pmos", "QB", "Q", "VDD"),
    ("N1", "nmos", "QB", "Q", "VSS"),
    ("N3", "nmos", "BL", "WL", "Q"),
    ("N4", "nmos", "BLB", "R", "Q"),
)

LEVELS = """\
* P3 in Q's pull-down, Q storing 0: hold, a read through N4 on QB, and a read through N3 on Q
* from WL rising at 100 ps. Then the thresholds of a P3-sized PMOS and an N4-sized NMOS by
* constant current, 100 nA x W/L at |Vds| = 0.1 V.
Vdd vdd 0 {vdd}
Vw w 0 {vdd}
Vwb wb 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Von on 0 {vdd}
Vwl wl 0 pwl(0 0 100p 0 120p {vdd})
xh bl blb 0 0 w wb vdd 0 sram8t
xr bl blb 0 on w wb vdd 0 sram8t
xq bl blb wl 0 w wb vdd 0 sram8t
.nodeset v(xh.Q)=0 v(xh.QB)={vdd} v(xr.Q)=0 v(xr.QB)={vdd}
.ic v(xq.Q)=0 v(xq.QB)={vdd}

Vps ps 0 {vdd}
Vpd pd 0 {pdrain}
Vpg pg 0 {vdd}
xpt pd pg ps ps sg13_lv_pmos w={p3}u l={l}u ng=1
Vnd nd 0 0.1
Vng ng 0 0
xnt nd ng 0 0 sg13_lv_nmos w={n4}u l={l}u ng=1

.control
op
let q_hold = v(xh.Q)
let q_read = v(xr.Q)
let qb_read = v(xr.QB)
print q_hold q_read qb_read
tran 1p 3n 0 1p
let half = {vdd}/2
meas tran q_readq find v(xq.Q) at=3n
meas tran qb_readq find v(xq.QB) at=3n
let t_flip_ps = -1
let trace = v(xq.QB)
if vecmin(trace) lt half
  meas tran flip when v(xq.QB)=half fall=1
  let t_flip_ps = (flip - 110p)*1e12
end
print q_readq qb_readq t_flip_ps
dc vpg {vdd} 0 -1m
meas dc vgp when i(vpd)={ip}
let vtp = {vdd} - vgp
print vtp
dc vng 0 {vdd} 1m
meas dc vgn when i(vnd)=-{in_}
let vtn = vgn
print vtn
.endc
.end
"""

LEVEL_NAMES = ("q_hold", "q_read", "qb_read", "q_readq", "qb_readq", "t_flip_ps", "vtp", "vtn")

WRITE = """\
* write 1 with ideal drivers, each cell storing 0 (Q low) at the start and on its own sources.
* on: N4 on Q, feedback kept on. cut: N4 on Q, W low and WB high around R. cell: sram8t's own write 1.
.param t0=100p edge=20p width=2n
Vdd vdd 0 {vdd}
Vbl bl 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Vr r 0 pwl(0 0 't0' 0 't0+edge' {vdd} 't0+width' {vdd} 't0+width+edge' 0)
Vwc wc 0 pwl(0 {vdd} 50p {vdd} 70p 0 '2*t0+width' 0 '2*t0+width+edge' {vdd})
Vwbc wbc 0 pwl(0 0 50p 0 70p {vdd} '2*t0+width' {vdd} '2*t0+width+edge' 0)
xon bl hi lo r hi lo vdd 0 sram8t_on
xcut bl hi lo r wc wbc vdd 0 sram8t_cut
xcell bl lo lo r hi lo vdd 0 sram8t
.ic v(xon.Q)=0 v(xon.QB)={vdd} v(xcut.Q)=0 v(xcut.QB)={vdd} v(xcell.Q)=0 v(xcell.QB)={vdd}

.control
tran 1p 4n 0 1p uic
let half = {vdd}/2
foreach cell xon xcut xcell
  meas tran qmax_{{$cell}} max v({{$cell}}.Q) from=100p to=2.1n
  meas tran qend_{{$cell}} find v({{$cell}}.Q) at=4n
  let tq_{{$cell}}_ps = -1
  let tqb_{{$cell}}_ps = -1
  let trace = v({{$cell}}.Q)
  if vecmax(trace) gt half
    meas tran cross when v({{$cell}}.Q)=half rise=1
    let tq_{{$cell}}_ps = (cross - 110p)*1e12
  end
  let trace = v({{$cell}}.QB)
  if vecmin(trace) lt half
    meas tran cross when v({{$cell}}.QB)=half fall=1
    let tqb_{{$cell}}_ps = (cross - 110p)*1e12
  end
  print qmax_{{$cell}} qend_{{$cell}} tq_{{$cell}}_ps tqb_{{$cell}}_ps
end
.endc
.end
"""

WRITE_CELLS = ("xon", "xcut", "xcell")
WRITE_NAMES = tuple(f"{name}_{cell}" for cell in WRITE_CELLS for name in ("qmax", "qend")) + \
    tuple(f"{name}_{cell}_ps" for cell in WRITE_CELLS for name in ("tq", "tqb"))


def netlist(*cells: tuple[str, tuple]) -> str:
    widths = SRAM8T.widths()
    found = "".join(bench.subcircuit(name, PORTS, table, widths, SRAM8T.l) for name, table in cells)
    return found + bench.subcircuit("sram6t", devices.SRAM6T_PORTS, devices.SRAM6T_DEVICES, SRAM6T.widths(), SRAM6T.l)


def level_body(corner: bench.Corner) -> str:
    s = SRAM8T
    return bench.single_thread(LEVELS.format(
        vdd=f"{corner.vdd:g}", pdrain=f"{corner.vdd - 0.1:g}", p3=f"{s.p3:.3f}", n4=f"{s.n4:.3f}", l=f"{s.l:.3f}",
        ip=f"{100e-9 * s.p3 / s.l:.4g}", in_=f"{100e-9 * s.n4 / s.l:.4g}"))


def write_body(corner: bench.Corner) -> str:
    return bench.single_thread(WRITE.format(vdd=f"{corner.vdd:g}"))


def main() -> int:
    started = time.monotonic()
    chosen = bench.corners(CORNERS)
    pulldown = netlist(("sram8t", P3_IN_PULLDOWN))
    writes = netlist(("sram8t", devices.SRAM8T_DEVICES), ("sram8t_on", ACCESS_ON_Q), ("sram8t_cut", ACCESS_ON_Q_CUT))
    jobs = []
    for corner in chosen:
        title = f"wirings at {corner.name}"
        jobs += [bench.Job(FOLDER / f"pulldown_{corner.name}_snm", bench.header(corner, title) + bench.snm_body(), pulldown),
                 bench.Job(FOLDER / f"pulldown_{corner.name}_levels", bench.header(corner, title) + level_body(corner), pulldown),
                 bench.Job(FOLDER / f"access_{corner.name}_write", bench.header(corner, title) + write_body(corner), writes)]
    folders = iter(bench.run_all(jobs))

    levels, writes_found = [], []
    for corner in chosen:
        margins = bench.snm(next(folders), corner.vdd)
        levels.append((corner, bench.read_values(next(folders), LEVEL_NAMES), margins))
        writes_found.append((corner, bench.read_values(next(folders), WRITE_NAMES)))

    def ps(value: float) -> str:
        return "never" if value < 0 else f"{value:.0f}"

    lines = ["# Wirings of the 8T: results", "",
             f"Written by studies/sizing/wirings.py, {stamp('studies/sizing', bench.GENERATED)}, {bench.workers()} workers, "
             f"{time.monotonic() - started:.0f} s. Do not edit.", "",
             "Schematic netlists at 1.2 V with ideal sources. Every wiring has the 8T's starting widths.", "",
             "## P3 in Q's pull-down", "",
             "Q stores 0. Hold has every access off, and the read has R high with BLB at vdd. The read on Q "
             "raises WL at 100 ps with BL at vdd, and its time is from WL's 50 % point to QB falling "
             "through vdd/2. abs(Vtp) and Vtn are constant-current thresholds of a P3-sized PMOS and an "
             "N4-sized NMOS (100 nA x W/L, abs(Vds) = 0.1 V, no body bias).", "",
             "| corner | Q, hold (mV) | Q, read (mV) | abs(Vtp) (mV) | Vtn (mV) | read on Q: QB falls (ps) "
             "| read on Q: Q at 3 ns (mV) | hold SNM (mV) | read SNM (mV) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, found, margins in levels:
        lines.append(f"| {corner.name} | " + " | ".join(f"{1000 * found[name]:.0f}" for name in
                     ("q_hold", "q_read", "vtp", "vtn")) + f" | {ps(found['t_flip_ps'])} | "
                     f"{1000 * found['q_readq']:.0f} | {margins['hold8t']:.0f} | {margins['read8t']:.0f} |")
    lines += ["", "## Write 1 with both accesses on Q", "",
              "Every cell starts with Q at 0 and QB at vdd, and BLB is held at vdd (the write of 1 on Q) or "
              "at 0 (the cell's own write of 1 on QB). R rises at 100 ps and falls 2 ns later, with 20 ps "
              "edges. In the cut wiring W falls and WB rises 50 ps before R, and both return 100 ps after R "
              "falls. Times are from R's 50 % point, so a time above 2000 ps is a flip after R has fallen. "
              "Q max is taken while R is high, and Q at the end 1.8 ns after the restore.", ""]
    titles = {"xon": "N4 on Q, feedback on (W high, WB low)",
              "xcut": "N4 on Q, N5 in Q's pull-down, feedback cut (W low, WB high) around R",
              "xcell": "sram8t as built, write 1 through N4 on QB, BLB low"}
    for cell in WRITE_CELLS:
        lines += [f"### {titles[cell]}", "",
                  "| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |",
                  "|---|---|---|---|---|"]
        for corner, found in writes_found:
            lines.append(f"| {corner.name} | {1000 * found[f'qmax_{cell}']:.0f} | {ps(found[f'tq_{cell}_ps'])} | "
                         f"{ps(found[f'tqb_{cell}_ps'])} | {1000 * found[f'qend_{cell}']:.0f} |")
        lines.append("")
    lines.pop()
    text = "\n".join(lines) + "\n"
    OUT.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())

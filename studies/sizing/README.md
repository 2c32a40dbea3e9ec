# studies/sizing: sizing sweep and the 8T's other wirings

The study checks the starting sizes of `wolcellkit.sizing` against the hold and read SNM rows of the
limits, and compares the 8T as wired with the two wirings that the plan's section 3 rejects.
Everything is schematic. There are no parasitics, no mismatch and no array load, and every source is
ideal.

## How it runs

`bench.py` writes both cells as plain SPICE from the device tables of `wolcellkit.devices` and the
widths of a sizing (one `sg13_lv_nmos` or `sg13_lv_pmos` instance per device, bulk on VSS or VDD, no
`m=`). A test checks these subcircuits against `build/netlist/sram8t.spice` and `sram6t.spice`. Each
deck starts with the header that signoff puts on its decks: the `cornerMOSlv.lib` section of the
corner (`mos_tt`, `mos_ss` or `mos_ff`), `.option seed=1`, `.temp` and `.param vdd`. The corners are
read from `signoff/wolcellkit.limits.toml`.

| deck | body | figures |
|---|---|---|
| SNM | `benches/snm.sp` without its title line | hold and read SNM of both cells, read from the four curve files by `wolcellkit.measure.snm` |
| read current | the 8T with R high, BLB at vdd and QB low; the 6T with WL high, both bitlines at vdd and Q low | the current drawn from BLB (8T) and from BL (6T), by `op` |

A read-current run whose cell has left the state it was read in counts as 0 uA. Every run has its
own folder under `build/studies/sizing/` holding `run.sp`, `cells.spice`, the kit's `.spiceinit` and
`run.log`. Each deck sets `num_threads=1`, and each run sets `PDK=ihp-sg13g2`, because the kit's
`.spiceinit` finds the OSDI models through `$PDK_ROOT/$PDK`. A run fails the study on any ngspice
error or missing result. The runs are spread over a fixed number of workers, half the cores unless
`STUDY_JOBS` is set.

    make studies                                   # review cases, then this study
    make -C studies/sizing                         # this study alone: tests, sweep, wirings
    PYTHONPATH=src .venv/bin/python -m pytest -q studies/sizing

| file | written by | contents |
|---|---|---|
| `results.md` | `sweep.py` | the sweep table, the choice, the chosen sizes at every corner |
| `wirings.md` | `wirings.py` | the two other wirings at the six extreme corners |

With 4 workers the sweep (32 8T and 8 6T candidates, 560 runs) takes 48 s and the wirings 6 s.
`make studies` takes 63 s in all on this 8-core machine.

Every figure below comes from `make studies` at commit d2064f5 (ngspice-45), and the two generated
files name the same run.

## Sweep

The 8T is swept over its cell ratio (N1 and N5 in series against N4), its pull-up ratio (P1 against
N4) and q_trip (P2 and P3 in series against N2), and at the starting ratios over the W/L of N5 and
of P3. A P3 wider than 0.30 um needs a q_trip above 0.2, or P2 falls under the minimum width. The 6T
is swept over its cell ratio (PD against AX) and pull-up ratio (PU against AX) with AX at 0.30 um.
In the SNM and read-current decks of an 8T candidate the 6T is at its starting sizes, and the other
way round.

A size passes when hold SNM is at least 360 mV and read SNM at least 180 mV at the worst of the
seven corners, which is 20 % above the rows' 300 mV and 150 mV. Margin is the smaller of the two
excesses. Area is the bounding box of the lone cell drawn by `wolcellkit.layout.cells` with the same
sizing, ties included. Widths are in um and every length is 0.13 um. The chosen rows are in bold.

### sram8t

N2 is 0.50 um and N3 and N4 are 0.30 um in every row.

| key | cell | pull-up | q_trip | N5 W/L | P3 W/L | P1 | P2 | P3 | N1 | N5 | area (um2) | hold SNM (mV) | read SNM (mV) | read current (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8t_00 | 1.00 | 0.50 | 0.20 | 6.15 | 2.31 | 0.150 | 0.150 | 0.300 | 0.480 | 0.800 | 10.04 | 394 (ff_hot) | 148 (ff_hot) | 47.4 (ss_hot) | -2 % |
| 8t_01 | 1.00 | 0.75 | 0.20 | 6.15 | 2.31 | 0.225 | 0.150 | 0.300 | 0.480 | 0.800 | 10.04 | 396 (ff_hot) | 148 (ff_hot) | 47.4 (ss_hot) | -1 % |
| 8t_02 | 1.00 | 0.50 | 0.30 | 6.15 | 2.31 | 0.150 | 0.300 | 0.300 | 0.480 | 0.800 | 9.64 | 407 (ff_hot) | 161 (ff_hot) | 47.4 (ss_hot) | +7 % |
| 8t_03 | 1.00 | 0.75 | 0.30 | 6.15 | 2.31 | 0.225 | 0.300 | 0.300 | 0.480 | 0.800 | 9.64 | 409 (ff_hot) | 161 (ff_hot) | 47.4 (ss_hot) | +7 % |
| 8t_04 | 1.00 | 0.50 | 0.45 | 6.15 | 2.31 | 0.150 | 0.900 | 0.300 | 0.480 | 0.800 | 10.25 | 390 (ff_hot) | 203 (ff_hot) | 47.4 (ss_hot) | +30 % |
| 8t_05 | 1.00 | 0.75 | 0.45 | 6.15 | 2.31 | 0.225 | 0.900 | 0.300 | 0.480 | 0.800 | 10.25 | 394 (ff_hot) | 204 (ff_hot) | 47.4 (ss_hot) | +31 % |
| **8t_06** | 1.33 | 0.50 | 0.20 | 6.15 | 2.31 | 0.150 | 0.150 | 0.300 | 0.800 | 0.800 | 9.64 | 401 (ff_hot) | 198 (ff_hot) | 54.4 (ss_hot) | +32 % |
| 8t_07 | 1.33 | 0.75 | 0.20 | 6.15 | 2.31 | 0.225 | 0.150 | 0.300 | 0.800 | 0.800 | 9.64 | 405 (ff_hot) | 198 (ff_hot) | 54.4 (ss_hot) | +32 % |
| 8t_08 | 1.33 | 0.50 | 0.30 | 6.15 | 2.31 | 0.150 | 0.300 | 0.300 | 0.800 | 0.800 | 9.25 | 397 (ff_hot) | 211 (ff_hot) | 54.4 (ss_hot) | +32 % |
| 8t_09 | 1.33 | 0.75 | 0.30 | 6.15 | 2.31 | 0.225 | 0.300 | 0.300 | 0.800 | 0.800 | 9.25 | 401 (ff_hot) | 212 (ff_hot) | 54.4 (ss_hot) | +34 % |
| 8t_10 | 1.33 | 0.50 | 0.45 | 6.15 | 2.31 | 0.150 | 0.900 | 0.300 | 0.800 | 0.800 | 9.85 | 365 (ff_hot) | 254 (ff_hot) | 54.4 (ss_hot) | +22 % |
| 8t_11 | 1.33 | 0.75 | 0.45 | 6.15 | 2.31 | 0.225 | 0.900 | 0.300 | 0.800 | 0.800 | 9.85 | 369 (ff_hot) | 255 (ff_hot) | 54.4 (ss_hot) | +23 % |
| 8t_12 | 1.67 | 0.50 | 0.20 | 6.15 | 2.31 | 0.150 | 0.150 | 0.300 | 1.335 | 0.800 | 11.67 | 369 (ff_hot) | 241 (ff_hot) | 59.1 (ss_hot) | +23 % |
| 8t_13 | 1.67 | 0.75 | 0.20 | 6.15 | 2.31 | 0.225 | 0.150 | 0.300 | 1.335 | 0.800 | 11.67 | 374 (ff_hot) | 242 (ff_hot) | 59.1 (ss_hot) | +25 % |
| 8t_14 | 1.67 | 0.50 | 0.30 | 6.15 | 2.31 | 0.150 | 0.300 | 0.300 | 1.335 | 0.800 | 11.22 | 366 (ff_hot) | 255 (ff_hot) | 59.1 (ss_hot) | +22 % |
| 8t_15 | 1.67 | 0.75 | 0.30 | 6.15 | 2.31 | 0.225 | 0.300 | 0.300 | 1.335 | 0.800 | 11.22 | 370 (ff_hot) | 256 (ff_hot) | 59.1 (ss_hot) | +23 % |
| 8t_16 | 1.67 | 0.50 | 0.45 | 6.15 | 2.31 | 0.150 | 0.900 | 0.300 | 1.335 | 0.800 | 11.89 | 338 (ff_hot) | 300 (ff_hot) | 59.1 (ss_hot) | +13 % |
| 8t_17 | 1.67 | 0.75 | 0.45 | 6.15 | 2.31 | 0.225 | 0.900 | 0.300 | 1.335 | 0.800 | 11.89 | 342 (ff_hot) | 301 (ff_hot) | 59.1 (ss_hot) | +14 % |
| 8t_18 | 2.00 | 0.50 | 0.20 | 6.15 | 2.31 | 0.150 | 0.150 | 0.300 | 2.400 | 0.800 | 14.93 | 333 (ff_hot) | 280 (ff_hot) | 62.3 (ss_hot) | +11 % |
| 8t_19 | 2.00 | 0.75 | 0.20 | 6.15 | 2.31 | 0.225 | 0.150 | 0.300 | 2.400 | 0.800 | 14.93 | 338 (ff_hot) | 280 (ff_hot) | 62.3 (ss_hot) | +13 % |
| 8t_20 | 2.00 | 0.50 | 0.30 | 6.15 | 2.31 | 0.150 | 0.300 | 0.300 | 2.400 | 0.800 | 14.35 | 330 (ff_hot) | 294 (ff_hot) | 62.3 (ss_hot) | +10 % |
| 8t_21 | 2.00 | 0.75 | 0.30 | 6.15 | 2.31 | 0.225 | 0.300 | 0.300 | 2.400 | 0.800 | 14.35 | 335 (ff_hot) | 295 (ff_hot) | 62.3 (ss_hot) | +12 % |
| 8t_22 | 2.00 | 0.50 | 0.45 | 6.15 | 2.31 | 0.150 | 0.900 | 0.300 | 2.400 | 0.800 | 15.15 | 307 (ff_hot) | 307 (ff_hot) | 62.3 (ss_hot) | +2 % |
| 8t_23 | 2.00 | 0.75 | 0.45 | 6.15 | 2.31 | 0.225 | 0.900 | 0.300 | 2.400 | 0.800 | 15.15 | 311 (ff_hot) | 311 (ff_hot) | 62.3 (ss_hot) | +4 % |
| 8t_24 | 1.33 | 0.50 | 0.20 | 4.62 | 2.31 | 0.150 | 0.150 | 0.300 | 1.200 | 0.600 | 11.26 | 377 (ff_hot) | 219 (ff_hot) | 54.1 (ss_hot) | +26 % |
| 8t_25 | 1.33 | 0.50 | 0.20 | 7.69 | 2.31 | 0.150 | 0.150 | 0.300 | 0.665 | 1.000 | 10.65 | 405 (ff_hot) | 186 (ff_hot) | 54.3 (ss_hot) | +24 % |
| 8t_26 | 1.33 | 0.50 | 0.20 | 9.23 | 2.31 | 0.150 | 0.150 | 0.300 | 0.600 | 1.200 | 11.26 | 403 (ff_hot) | 179 (ff_hot) | 54.2 (ss_hot) | +19 % |
| 8t_27 | 1.33 | 0.50 | 0.20 | 6.15 | 1.15 | 0.150 | 0.300 | 0.150 | 0.800 | 0.800 | 9.74 | 397 (ff_hot) | 204 (ff_hot) | 54.4 (ss_hot) | +32 % |
| 8t_28 | 1.33 | 0.50 | 0.30 | 6.15 | 3.46 | 0.150 | 0.225 | 0.450 | 0.800 | 0.800 | 10.03 | 403 (ff_hot) | 205 (ff_hot) | 54.4 (ss_hot) | +34 % |
| 8t_29 | 1.33 | 0.50 | 0.30 | 6.15 | 4.62 | 0.150 | 0.200 | 0.600 | 0.800 | 0.800 | 10.47 | 404 (ff_hot) | 203 (ff_hot) | 54.4 (ss_hot) | +35 % |
| 8t_30 | 1.33 | 0.50 | 0.45 | 6.15 | 3.46 | 0.150 | 0.450 | 0.450 | 0.800 | 0.800 | 9.62 | 385 (ff_hot) | 234 (ff_hot) | 54.4 (ss_hot) | +28 % |
| 8t_31 | 1.33 | 0.50 | 0.45 | 6.15 | 4.62 | 0.150 | 0.360 | 0.600 | 0.800 | 0.800 | 10.47 | 391 (ff_hot) | 227 (ff_hot) | 54.4 (ss_hot) | +30 % |
### sram6t

| key | cell | pull-up | PU | PD | AX | area (um2) | hold SNM (mV) | read SNM (mV) | read current (uA) | margin |
|---|---|---|---|---|---|---|---|---|---|---|
| 6t_00 | 1.33 | 0.50 | 0.150 | 0.400 | 0.300 | 7.33 | 419 (ff_hot) | 172 (ff_hot) | 51.9 (ss_hot) | +15 % |
| 6t_01 | 1.33 | 0.75 | 0.225 | 0.400 | 0.300 | 7.33 | 424 (ff_hot) | 176 (ff_hot) | 51.9 (ss_hot) | +17 % |
| **6t_02** | 1.67 | 0.50 | 0.150 | 0.500 | 0.300 | 7.60 | 414 (ff_hot) | 187 (ff_hot) | 57.1 (ss_hot) | +24 % |
| 6t_03 | 1.67 | 0.75 | 0.225 | 0.500 | 0.300 | 7.60 | 419 (ff_hot) | 190 (ff_hot) | 57.1 (ss_hot) | +27 % |
| 6t_04 | 2.00 | 0.50 | 0.150 | 0.600 | 0.300 | 7.87 | 409 (ff_hot) | 198 (ff_hot) | 61.0 (ss_hot) | +32 % |
| 6t_05 | 2.00 | 0.75 | 0.225 | 0.600 | 0.300 | 7.87 | 413 (ff_hot) | 202 (ff_hot) | 61.0 (ss_hot) | +35 % |
| 6t_06 | 2.33 | 0.50 | 0.150 | 0.700 | 0.300 | 8.14 | 403 (ff_hot) | 208 (ff_hot) | 64.0 (ss_hot) | +34 % |
| 6t_07 | 2.33 | 0.75 | 0.225 | 0.700 | 0.300 | 8.14 | 408 (ff_hot) | 212 (ff_hot) | 64.0 (ss_hot) | +36 % |

### Chosen sizes at every corner

| corner | 8t_06 hold (mV) | read (mV) | read current (uA) | 6t_02 hold (mV) | read (mV) | read current (uA) |
|---|---|---|---|---|---|---|
| tt | 472 | 269 | 72.8 | 477 | 244 | 77.1 |
| tt_cold | 497 | 290 | 74.4 | 499 | 263 | 79.0 |
| tt_hot | 429 | 229 | 66.6 | 439 | 210 | 70.5 |
| ss_cold | 519 | 309 | 60.8 | 521 | 277 | 63.9 |
| ss_hot | 456 | 259 | 54.4 | 465 | 233 | 57.1 |
| ff_cold | 471 | 269 | 90.4 | 475 | 247 | 96.9 |
| ff_hot | 401 | 198 | 78.7 | 414 | 187 | 84.1 |

Every SNM is worst at ff, 125 C and every read current at ss, 125 C. The read current is at least 47
uA in every row, far above the 15 uA row, so it selects nothing.

In the 8T, a higher cell ratio raises the read SNM and lowers the hold SNM. At 1.0 the read SNM (148
mV) misses the row itself, and at 2.0 the hold margin falls to 2 to 13 %. A higher q_trip raises the
read SNM, as the plan's section 5 expects, and from 0.3 to 0.45 it costs hold SNM. The
pull-up ratio moves either SNM by 5 mV at most. At a fixed cell ratio a narrower N5 with a wider N1
raises the read SNM and lowers the hold SNM. An N5 of 1.2 um brings the read SNM to 179 mV, just
under the 20 % margin. At a q_trip of 0.2 or 0.3 the W/L of P3 moves each SNM by 8 mV at most. At
0.45 a wider P3, with P2 narrowing from 0.90 to 0.45 or 0.36 um, trades 20 to 27 mV of read SNM for
as much hold SNM. In the 6T the starting cell ratio of 1.67 is the lowest that passes (read SNM 187
mV, +24 %).

## Choice

The starting sizes are kept for both cells: 8t_06 (+32 %, set by the read SNM at ff, 125 C) and
6t_02 (+24 %, set by the read SNM at ff, 125 C). Both hold the 20 % margin, and the layouts, the
netlists and the later benches are built on them.

The objective of the plan's section 5, the write energy at the smallest bitline swing that
still writes, cannot be judged yet, because the project has no write-energy bench. Among the rows
that pass, 8t_08 (q_trip 0.3, so P2 and P3 are both 0.30 um) is worth a second look once that bench
exists. It has the same margin (+32 %, now set by hold SNM), 13 mV more read SNM, a higher trip of
Q's inverter that should also help writing 1, and a lone area of 9.25 um2 against 9.64 um2. A
narrower P1 than 0.15 um is not possible at N4 = 0.30 um, so the pull-up ratio stays at its lowest,
0.5, which favours writing 1 through N4 against P1.

As a check of the decks, 8t_06 at tt gives 472 mV hold and 269 mV read SNM, and `signoff sim
signoff/wolcellkit.toml snm --corner tt` on the extracted cell at commit d62d858 gives 471.7 and
268.8 mV.

## The 8T's other wirings

`wirings.py` builds its own device tables for these wirings and leaves the cells' tables alone.
Every wiring keeps the 8T's starting widths. The corners are tt, ss and ff at -40 C and 125 C.

### P3 in Q's pull-down

P3 (gate WB) is placed in series with N2 between Q and VSS, as the published read path lists it, and
P2 alone pulls Q up. Q stores 0. The read of the cell (R high, BLB at vdd) works on QB, which is
high, so it leaves Q where hold has it. The published read path of a stored 0 (access, P3, N2) puts
a read current into Q's side. It is modelled by raising WL with BL at vdd, so that N3 pulls Q up
against P3 and N2. The thresholds are constant-current values (100 nA x W/L, abs(Vds) = 0.1 V) of a
P3-sized PMOS and an N4-sized NMOS without body bias.

| corner | Q, hold (mV) | Q, read (mV) | abs(Vtp) (mV) | Vtn (mV) | read on Q: QB falls (ps) | read on Q: Q at 3 ns (mV) | hold SNM (mV) | read SNM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 195 | 195 | 498 | 490 | 444 | 1200 | 180 | 180 |
| tt_hot | 161 | 161 | 357 | 369 | 188 | 1200 | 116 | 116 |
| ss_cold | 253 | 253 | 577 | 559 | 1018 | 1200 | 194 | 194 |
| ss_hot | 187 | 187 | 445 | 447 | 319 | 1200 | 143 | 143 |
| ff_cold | 161 | 161 | 417 | 421 | 235 | 1200 | 150 | 150 |
| ff_hot | 176 | 176 | 269 | 296 | 124 | 1200 | 84 | 84 |

Q holds its 0 at 161 to 253 mV, below abs(Vtp) at every corner but within 93 mV of it at ff, 125 C.
A read current into Q's side flips the cell at all six corners, QB falling through vdd/2 124 ps (ff,
125 C) to 1018 ps (ss, -40 C) after WL. The hold SNM of 84 to 194 mV misses the 300 mV row at every
corner, and the read SNM equals it because the weak lobe is the stored 0, which the read through N4
does not touch. The plan's section 3 gives 0.14 V for the hold level. That figure is not reproduced,
but its conclusion holds, and P3 stays in Q's pull-up.

### Both accesses on Q, write 1 through an NMOS

N4 is moved onto Q (BLB - R - Q), so that a write of 1 pulls Q up through N4 from BLB held at vdd.
Two variants are run. In the first the cut devices stay where the cell has them and the feedback
stays on. In the second N5 is moved into Q's pull-down (N2 and N5 in series), so that W low and WB
high leave Q to its accesses alone. The cell as built, writing 1 through N4 on QB with BLB at 0, is
run in the same deck for comparison. R is high for 2 ns, and times are from its 50 % point.

#### N4 on Q, feedback on (W high, WB low)

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 127 | never | never | 0 |
| tt_hot | 149 | never | never | 0 |
| ss_cold | 111 | never | never | 0 |
| ss_hot | 131 | never | never | 0 |
| ff_cold | 147 | never | never | 0 |
| ff_hot | 170 | never | never | 0 |

#### N4 on Q, N5 in Q's pull-down, feedback cut (W low, WB high) around R

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 697 | 768 | 416 | 1200 |
| tt_hot | 813 | 294 | 181 | 1200 |
| ss_cold | 592 | 2126 | 951 | 1200 |
| ss_hot | 744 | 536 | 300 | 1200 |
| ff_cold | 763 | 348 | 220 | 1200 |
| ff_hot | 874 | 183 | 121 | 1200 |

#### sram8t as built, write 1 through N4 on QB, BLB low

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 1200 | 150 | 26 | 1200 |
| tt_hot | 1200 | 166 | 27 | 1200 |
| ss_cold | 1200 | 195 | 31 | 1200 |
| ss_hot | 1200 | 214 | 32 | 1200 |
| ff_cold | 1200 | 117 | 21 | 1200 |
| ff_hot | 1200 | 133 | 24 | 1200 |

With the feedback on, N4 (0.30 um) against N2 (0.50 um) is the 6T's read condition, and Q rises to
111 to 170 mV, so the cell never writes. With the feedback cut, Q rises at most to vdd less N4's
threshold under body bias, which leaves 592 mV at ss, -40 C. There Q does not reach vdd/2 while R is
high. QB falls slowly through vdd/2 at 951 ps, and Q completes only after the feedback is restored.
At the other corners Q crosses vdd/2 183 to 768 ps after R, against 117 to 214 ps for the cell as
built. Every variant that writes at all ends with Q at vdd. The write-delay row (300 ps, to 90 % of
the QB swing) is not measured here, but the cut variant is slower than 300 ps to vdd/2 at tt, -40 C,
ss at both temperatures and ff, -40 C. This agrees with the plan's statement that the wiring fails
to write at ss, -40 C, for a write that must finish while R is high, and the cell keeps N4 on QB.

## Open items

| item | reason |
|---|---|
| write energy against bitline swing for each candidate | no write-energy bench yet, so the objective of the plan's section 5 is not applied |
| write trip, write delay and leakage of each candidate | no N-curve, write or leakage bench yet |
| mismatch | the sweep runs the corners only; signoff runs 30 samples at tt on the chosen sizes |
| read through Q's side in the P3-in-pull-down wiring | modelled with N3 and BL at vdd; the published cell's exact read access was not run |

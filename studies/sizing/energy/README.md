# studies/sizing/energy: write energy of the 8T's sizes

The 8T cell takes its device sizes from `Sram8tSizing` in `wolcellkit.sizing`, and both the netlists
and the layouts read them from there. The schematic sweep of the sizing study kept 8t_06 and named
8t_08 (q_trip 0.3) for a second look once a write-energy bench existed. This study draws each
candidate with the layout generator, checks it with signoff's DRC and LVS, and runs the benches on
the extracted cell, with the write energy of the wenergy bench as the objective.

## How it runs

Each candidate is a set of `Sram8tSizing` defaults in `candidates.toml`. `candidates.py run` works
in a detached git worktree, so the views of the main checkout are never touched, and does the
following for each candidate, from the worktree's root.

| step | what is run | kept in `build/cand/NAME/` |
|---|---|---|
| sizes | the committed `src/wolcellkit/sizing.py` with the candidate's defaults written in, then the widths read back from the package | `run.json` |
| views | `make bitcells`, then the netlist and layout of `prim_tile_sram8t_2x2` | `bitcells.log`, `tile_*.log` |
| DRC and LVS | `signoff run signoff/wolcellkit.toml --only drc,lvs -j 2 --out build/cand/NAME/drclvs` | `drclvs/report.json` |
| benches | `signoff sim signoff/wolcellkit.toml BENCH -j 2 --out build/cand/NAME/BENCH` for snm, ncurve, write, read, leakage and wenergy | `BENCH/spec/values.csv`, each run's logs |

The old `sram8t` and tile views are deleted before each build, so that a candidate which fails to
build can never be simulated on the previous candidate's views, and the emitted netlist's widths
must equal the package's. The tile is rebuilt with every candidate so that DRC sees the cell beside
its mirrored neighbours. Every bench runs at the corners that its rows name. The snm run includes
the 30 mismatch samples at tt of `hold_snm_mc` and `read_snm_mc`, so no separate `--samples 30` run
is made. The run refuses a worktree with changes outside `sizing.py`, and it writes back the
committed `sizing.py` at the end.

`candidates.py table` reads the runs and writes `results.md`. It fails on a missing run record, a
run of other sizes, a missing `values.csv`, a garbled figure, or runs made at different commits or
with different tool versions. A row with no value, a corner with no energy figures and a DRC or LVS
failure are misses of that candidate.

    make -C studies/sizing/energy worktree WORKTREE=$PWD/../wt_sizing   # worktree at HEAD, venv links, views copied
    make -C studies/sizing/energy run WORKTREE=$PWD/../wt_sizing        # every candidate, or ONLY=name,name
    make -C studies/sizing/energy table WORKTREE=$PWD/../wt_sizing
    make -C studies/sizing/energy test

The other cells' views are copied from the main checkout because signoff's drc and lvs checks judge
every cell of the library. The 13 candidates took 36 minutes at `-j 2`, the wenergy bench about two
thirds of it.

## Judging

A candidate passes when its layout is clean in DRC and LVS and every row below holds. A corner row
must hold with at least 20 % over its limit at its worst corner. The mismatch rows and the wenergy
bench's own checks are held at their limits.

| row | figure | limit | held to |
|---|---|---|---|
| hold_snm | snm.hold_mv | 300 mV | 360 mV |
| read_snm | snm.read_mv | 150 mV | 180 mV |
| write_trip | ncurve.wtv_mv | 200 mV | 240 mV |
| write_delay | write.delay_ps | 300 ps | 240 ps |
| write_delay_low_supply | write.delay_ps at ss_cold, 1.08 V | 300 ps | 240 ps |
| read_current | read.icell_ua | 15 uA | 18 uA |
| hold_leakage | leakage.ileak_na at tt | 1 nA | 0.8 nA |
| hold_snm_mc, read_snm_mc | snm.hold_mv, snm.read_mv, 30 samples at tt | 300 mV, 150 mV | the limit |
| wenergy_capacitor_check, wenergy_bitline_check | wenergy.cv2_error_pct, wenergy.bitline_error_pct | 1 %, 10 % | the limit |

The area is `sram8t.area_um2` from the DRC and LVS run, against the stretch row `cell_area` (at most
10 um2). The energies are `e8t0_fj` and `e8t1_fj` (per bit, flips 1 to 0 and 0 to 1) and
`saving_pct` (the lesser saving of the two flips against the 6T in the same run), at tt and at the
costliest corner, which has the largest mean of the 8T's two flips.

## Candidates

| key | change from 8t_06 | lever |
|---|---|---|
| 8t_06 | none | the current sizes |
| 8t_08 | q_trip 0.3 (P2 = P3 = 0.30 um) | higher trip of Q's inverter |
| 8t_30 | q_trip 0.45, P3 0.45 um (P2 = P3 = 0.45 um) | higher trip of Q's inverter |
| q25, q29 | q_trip 0.25 and 0.29 (P2 0.215 and 0.28 um) | as 8t_08, with P2 narrower than P3 |
| n5_n1wide | N5 0.60 um, cell ratio kept (N1 1.20 um) | narrower N5 on W |
| n5_q20, n5_q29, n5_q30 | N5 0.60 um, N1 kept at 0.80 um (cell ratio 8/7), q_trip 0.2, 0.29 and 0.3 | narrower N5, read SNM held by q_trip |
| n5_q45 | as n5_q30 with q_trip 0.45 and P3 0.45 um | as above |
| n5n1_70, n5n1_70_q29 | N1 = N5 = 0.70 um (cell ratio 7/6), q_trip 0.2 and 0.29 | narrower N5 at the cell's height |
| n5n1_60_q29 | N1 = N5 = 0.60 um (cell ratio 1), q_trip 0.29 | as above |

q25, q29 and the three N1 = N5 candidates were added after the first candidates had run. A weaker P1
cannot be a candidate. P1 is at the kit's minimum width with N4 at 0.30 um, so it could only be
weakened by a longer gate, and `Sram8tSizing` has one length `l` for every device, which the sram8t
layout uses for every gate and both diffusion chains. No per-device length was added.

## Results

Every figure below comes from `PYTHONPATH=src .venv/bin/python studies/sizing/energy/candidates.py
run --worktree WORKTREE`, the command of the run target, with the worktree beside the main
checkout (`wt_sizing`), and then `table`, with the worktree detached at commit f315f53 plus each candidate's edit of `Sram8tSizing` as given in the table, run
on 2026-12-25 with signoff 1.6c and ngspice-45. The worktree's views were copied from the main
checkout as the worktree target does. The script was committed after the run with its lines
rewrapped and with `sizing.py` also written back when a run stops on an error. With that script,
`run --only 8t_06 --benches leakage` repeated 8t_06's DRC, LVS and leakage runs, and `table` then
wrote the same `results.md`. `results.md` holds the full tables: widths, every row's worst value
with its corner, the energies and their parts. Energies are in fJ per bit, 1 to 0 / 0 to 1.

| key | Sram8tSizing | area (um2) | DRC, LVS | least margin | 8T at tt | saving at tt | 8T at ff_hot | least saving | passes |
|---|---|---|---|---|---|---|---|---|---|
| 8t_06 | `()` | 9.64 | clean | +22 % (write delay at 1.08 V) | 53.5 / 59.6 | -41.7 % | 54.2 / 62.8 | -45.5 % (ff_cold) | yes |
| 8t_08 | `(q_trip=0.3)` | 9.25 | DRC fails | +21 % (write delay at 1.08 V) | 54.5 / 59.7 | -41.9 % | 55.1 / 62.5 | -44.9 % (ff_cold) | no |
| 8t_30 | `(q_trip=0.45, p3_wl=0.45 / 0.13)` | 9.62 | both fail | no value | 69.4 / 66.8 | -61.9 % | 72.6 / 71.3 (ff_cold) | -67.2 % (ff_cold) | no |
| q25 | `(q_trip=0.25)` | 9.64 | clean | +22 % (write delay at 1.08 V) | 53.6 / 59.7 | -42.0 % | 54.3 / 62.8 | -45.8 % (ff_cold) | yes |
| q29 | `(q_trip=0.29)` | 9.64 | clean | +22 % (write delay at 1.08 V) | 53.6 / 59.8 | -42.2 % | 54.3 / 62.9 | -46.0 % (ff_cold) | yes |
| n5_n1wide | `(n5_wl=0.60 / 0.13)` | 11.26 | clean | +20 % (write delay at 1.08 V) | 53.0 / 59.2 | -40.8 % | 53.8 / 62.7 | -45.1 % (ff_cold) | yes |
| n5_q20 | `(n5_wl=0.60 / 0.13, cell_ratio=8 / 7)` | 10.04 | clean | +23 % (write delay at 1.08 V) | 52.5 / 57.7 | -37.3 % | 53.2 / 60.9 | -41.0 % (ff_cold) | yes |
| n5_q29 | `(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.29)` | 10.04 | clean | +22 % (write delay at 1.08 V) | 52.5 / 57.9 | -37.8 % | 53.3 / 61.1 | -41.6 % (ff_cold) | yes |
| n5_q30 | `(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.3)` | 9.64 | DRC fails | +22 % (write delay at 1.08 V) | 53.4 / 57.9 | -37.7 % | 54.1 / 60.7 | -40.7 % (ff_cold) | no |
| n5_q45 | `(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.45, p3_wl=0.45 / 0.13)` | 10.03 | both fail | no value | 67.9 / 65.4 | -58.5 % | 71.2 / 70.0 (ff_cold) | -64.0 % (ff_cold) | no |
| n5n1_70 | `(n5_wl=0.70 / 0.13, cell_ratio=7 / 6)` | 9.64 | clean | +21 % (read SNM) | 53.3 / 59.1 | -40.5 % | 54.0 / 62.1 | -44.1 % (ff_cold) | yes |
| n5n1_70_q29 | `(n5_wl=0.70 / 0.13, cell_ratio=7 / 6, q_trip=0.29)` | 9.64 | clean | +23 % (write delay at 1.08 V) | 53.4 / 59.3 | -41.0 % | 54.0 / 62.3 | -44.6 % (ff_cold) | yes |
| n5n1_60_q29 | `(n5_wl=0.60 / 0.13, cell_ratio=1, q_trip=0.29)` | 9.64 | clean | +15 % (read SNM) | 53.1 / 58.8 | -39.8 % | 53.8 / 61.7 | -43.2 % (ff_cold) | no |

The least margin is the smallest excess of the corner rows. ff_hot is the costliest corner of every
candidate whose layout passes LVS. In the same runs the 6T takes 42.9 / 42.0 fJ at tt and 44.3 /
43.3 fJ at ff_hot. The saving stays negative throughout, from -37.3 to -42.2 % at tt among the
passing candidates.

### Layouts that fail

The generator draws P2 of the same width as P3 with errors. At P2 = P3 = 0.30 um (8t_08) the lone
cell has Gat.b and M1.b errors, and at P2 = P3 = 0.45 um (8t_30) also Gat.a, while LVS finds Q and
QB joined to WB. With N5 at 0.60 um (n5_q30) only the M1.b error is left. P2 at 0.28 um beside P3 at
0.30 um (q29) is clean. Equal widths are the case in which the layout's shared helpers give two
gates on one diffusion the tighter Gat.b pitch, and the cell comes out 0.12 um shorter, but the
shapes that collide were not traced. The 9.25 um2 of 8t_08 in the sweep table of the sizing study is
the area of this failing drawing. The figures of 8t_08 and n5_q30 come from an extraction that
matches the schematic, so they are the sizes' own. Those of 8t_30 and n5_q45 come from the merged
nets and describe no working cell.

### What moves the energy

q_trip does not lower the write energy. q25 and q29 are within 0.3 fJ of 8t_06 at tt, and 8t_08
takes 0.9 fJ more in writing 0. In the wenergy bench WB holds P3 off for the first 250 ps of the 450
ps access, and the cell flips inside that window (the write delay is 146 ps at tt). While P3 is off,
Q can rise only through N3 from BL, so in writing 1 N4 pulls QB low against P1, which Q keeps on.
Q's pull-up stack acts only after WB returns, when little of the write is left. The cell supply of
8t_06 takes 8.7 fJ in writing 1 against 3.6 fJ in writing 0 at tt, and 12.0 fJ in writing 1 at
ff_hot, which is where that contention shows. A weaker P1 or a shorter cut would reduce it, and
neither is a size that this study can set.

A narrower N5 saves energy when N1 stays wider than N5. At tt, n5_q20 takes 1.0 / 1.9 fJ less than
8t_06 and n5_q29 1.0 / 1.7 fJ less, 2.6 and 2.3 % of the mean flip, and at ff_hot 1.0 / 1.9 and 0.9
/ 1.7 fJ less. The saving is in the W line (41.2 / 49.0 fJ a word for 8t_06 against 35.0 / 41.1) and
the R line (37.1 / 42.3 against 33.2 / 38.3). With N1 = N5 = 0.60 um (n5n1_60_q29) W falls by only
1.0 / 3.1 fJ and R by 0.3 / 0.2 fJ. The two differ in N1 and in the cell's height. Unequal N1 and N5
take the wider pitch between their gates, which makes the cell 3.06 um tall instead of 2.94 um and
moves the Metal3 tracks of W and R from 0.43 um to 0.515 um apart, centre to centre (0.23 and 0.315
um between the 0.2 um wide tracks). N1's gate is not on W, and W falls as R rises, so most of this
saving is attributed to the wider spacing of W and R rather than to N5's gate. The same spacing
costs 0.39 um2 of area and takes the cell over the 10 um2 stretch row. Keeping the cell ratio
instead (n5_n1wide) widens N1 to 1.20 um, costs 1.62 um2 and saves less.

Among the passing candidates the tightest row is the write delay at 1.08 V (ss_cold), at 228 to
238.7 ps against the 240 ps that the margin allows, except for n5n1_70, whose read SNM of 180.9 mV
(ff_hot) is the tightest.

## Recommendation

Keep 8t_06, `Sram8tSizing()`: N4 0.30 um, cell ratio 4/3 (N1 = N5 = 0.80 um), pull-up ratio 0.5 (P1
0.15 um), P3 0.30 um, q_trip 0.2 (P2 0.15 um), N2 0.50 um, N3 0.30 um, every length 0.13 um. Its
area is 9.64 um2, its least margin +22 % (write delay 232.5 ps at ss_cold and 1.08 V), followed by
read SNM +32 % (197.9 mV at ff_hot), and it takes 53.5 / 59.6 fJ at tt and 54.2 / 62.8 fJ at ff_hot,
a saving of -41.7 % at tt and -45.5 % at its least (ff_cold).

No drawable candidate takes less than 8t_06 by more than 2.6 % of a flip. The higher trip of Q's
inverter that the sweep expected to help writing 1 does nothing, because WB keeps Q's pull-up stack
open while the cell flips, and 8t_08's smaller area is an artefact of a failing drawing. The only
gain, from n5_q20 and n5_q29, appears to come from the cell's greater height between the W and R
tracks and costs 4 % of area and the area stretch row. If energy is preferred over that row, n5_q29
(`Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.29)`, 10.04 um2, least margin +22 %,
52.5 / 57.9 fJ at tt) holds the same energy as n5_q20 with more read margin (197.8 mV against 186.8
mV at ff_hot).

## Open items

| item | reason |
|---|---|
| P2 equal to P3 | the generator draws it with DRC errors, and with P3 at 0.45 um joins Q and QB to WB |
| weaker P1 | needs a length per device in `Sram8tSizing` and in the sram8t layout |
| W to R spacing | a layout change with the current sizes was not run, so its share of the n5_q20 saving is an attribution |

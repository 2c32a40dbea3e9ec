Written by studies/sizing/energy/candidates.py from the runs in /work/wt_sizing/build/cand, made by `candidates.py run` at worktree commit f315f53 with each candidate's edit of Sram8tSizing (signoff 1.6c, ngspice-45, 2026-12-25). Do not edit.

# Write energy and sizing of sram8t: results

## Sizes

Widths in um, every length 0.13 um. The area is sram8t.area_um2 from the drc and lvs run.

| key | Sram8tSizing | P1 | P2 | P3 | N1 | N2 | N3 | N4 | N5 | area (um2) | DRC, LVS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 8t_06 | `Sram8tSizing()` | 0.150 | 0.150 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.800 | 9.64 | clean |
| 8t_08 | `Sram8tSizing(q_trip=0.3)` | 0.150 | 0.300 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.800 | 9.25 | fails |
| 8t_30 | `Sram8tSizing(q_trip=0.45, p3_wl=0.45 / 0.13)` | 0.150 | 0.450 | 0.450 | 0.800 | 0.500 | 0.300 | 0.300 | 0.800 | 9.62 | fails |
| q25 | `Sram8tSizing(q_trip=0.25)` | 0.150 | 0.215 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.800 | 9.64 | clean |
| q29 | `Sram8tSizing(q_trip=0.29)` | 0.150 | 0.280 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.800 | 9.64 | clean |
| n5_n1wide | `Sram8tSizing(n5_wl=0.60 / 0.13)` | 0.150 | 0.150 | 0.300 | 1.200 | 0.500 | 0.300 | 0.300 | 0.600 | 11.26 | clean |
| n5_q20 | `Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=8 / 7)` | 0.150 | 0.150 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.600 | 10.04 | clean |
| n5_q29 | `Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.29)` | 0.150 | 0.280 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.600 | 10.04 | clean |
| n5_q30 | `Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.3)` | 0.150 | 0.300 | 0.300 | 0.800 | 0.500 | 0.300 | 0.300 | 0.600 | 9.64 | fails |
| n5_q45 | `Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=8 / 7, q_trip=0.45, p3_wl=0.45 / 0.13)` | 0.150 | 0.450 | 0.450 | 0.800 | 0.500 | 0.300 | 0.300 | 0.600 | 10.03 | fails |
| n5n1_70 | `Sram8tSizing(n5_wl=0.70 / 0.13, cell_ratio=7 / 6)` | 0.150 | 0.150 | 0.300 | 0.700 | 0.500 | 0.300 | 0.300 | 0.700 | 9.64 | clean |
| n5n1_70_q29 | `Sram8tSizing(n5_wl=0.70 / 0.13, cell_ratio=7 / 6, q_trip=0.29)` | 0.150 | 0.280 | 0.300 | 0.700 | 0.500 | 0.300 | 0.300 | 0.700 | 9.64 | clean |
| n5n1_60_q29 | `Sram8tSizing(n5_wl=0.60 / 0.13, cell_ratio=1, q_trip=0.29)` | 0.150 | 0.280 | 0.300 | 0.600 | 0.500 | 0.300 | 0.300 | 0.600 | 9.64 | clean |

## Rows

Worst value of each row over its corners or samples, with the corner and the excess over the row's limit. A corner row holds with at least 20 % and a mismatch row or an energy check at its limit.

| key | hold SNM (mV) | read SNM (mV) | write trip (mV) | write delay (ps) | write delay at 1.08 V (ps) | read current (uA) | hold leakage (nA) | hold SNM, 30 samples (mV) | read SNM, 30 samples (mV) | capacitor check (%) | bitline check (%) | misses |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 8t_06 | 401.1 (ff_hot, +34 %) | 197.9 (ff_hot, +32 %) | 636.9 (ff_cold, +218 %) | 199.1 (ss_hot, +34 %) | 232.5 (ss_cold vdd=1.08, +22 %) | 54.42 (ss_hot, +263 %) | 0.06674 (tt, +93 %) | 444.8 (tt sample 14, +48 %) | 250.8 (tt sample 16, +67 %) | 0.388 (ff_cold, +61 %) | 8.57 (ff_hot, +14 %) | none |
| 8t_08 | 396.9 (ff_hot, +32 %) | 211.4 (ff_hot, +41 %) | 632.2 (ss_cold, +216 %) | 202.4 (ss_hot, +33 %) | 236 (ss_cold vdd=1.08, +21 %) | 54.42 (ss_hot, +263 %) | 0.06901 (tt, +93 %) | 455 (tt sample 6, +52 %) | 247.6 (tt sample 7, +65 %) | 0.388 (ff_cold, +61 %) | 9.09 (ff_hot, +9 %) | drc (prim_tile_sram8t_2x2/Gat.b, prim_tile_sram8t_2x2/M1.b, sram8t/Gat.b, sram8t/M1.b) |
| 8t_30 | no value | no value | no value | no value | no value | 83.65 (ss_hot, +458 %) | no value | no value | no value | 0.388 (ff_cold, +61 %) | 9.8 (ff_hot, +2 %) | drc (prim_tile_sram8t_2x2/Gat.a, prim_tile_sram8t_2x2/Gat.b, prim_tile_sram8t_2x2/M1.b, sram8t/Gat.a, sram8t/Gat.b, sram8t/M1.b); lvs (prim_tile_sram8t_2x2, sram8t), hold_snm, read_snm, write_trip, write_delay, write_delay_low_supply, hold_leakage, hold_snm_mc, read_snm_mc |
| q25 | 403.7 (ff_hot, +35 %) | 199.4 (ff_hot, +33 %) | 643.9 (ss_cold, +222 %) | 200.5 (ss_hot, +33 %) | 234 (ss_cold vdd=1.08, +22 %) | 54.42 (ss_hot, +263 %) | 0.0677 (tt, +93 %) | 452.3 (tt sample 8, +51 %) | 237 (tt sample 18, +58 %) | 0.388 (ff_cold, +61 %) | 8.5 (ff_hot, +15 %) | none |
| q29 | 398.6 (ff_hot, +33 %) | 208.6 (ff_hot, +39 %) | 634.8 (ss_cold, +217 %) | 202 (ss_hot, +33 %) | 235.5 (ss_cold vdd=1.08, +22 %) | 54.42 (ss_hot, +263 %) | 0.0687 (tt, +93 %) | 451.3 (tt sample 17, +50 %) | 243 (tt sample 14, +62 %) | 0.388 (ff_cold, +61 %) | 8.43 (ff_cold, +16 %) | none |
| n5_n1wide | 377 (ff_hot, +26 %) | 218.7 (ff_hot, +46 %) | 635.8 (ff_cold, +218 %) | 203.6 (ss_hot, +32 %) | 238.7 (ss_cold vdd=1.08, +20 %) | 54.07 (ss_hot, +260 %) | 0.07385 (tt, +93 %) | 434.8 (tt sample 14, +45 %) | 268 (tt sample 13, +79 %) | 0.388 (ff_cold, +61 %) | 8.33 (ff_cold, +17 %) | none |
| n5_q20 | 402.1 (ff_hot, +34 %) | 186.8 (ff_hot, +25 %) | 637 (ff_cold, +218 %) | 196.8 (ss_hot, +34 %) | 230.2 (ss_cold vdd=1.08, +23 %) | 50.67 (ss_hot, +238 %) | 0.05982 (tt, +94 %) | 449.9 (tt sample 14, +50 %) | 236.8 (tt sample 13, +58 %) | 0.388 (ff_cold, +61 %) | 8.4 (ff_cold, +16 %) | none |
| n5_q29 | 399.6 (ff_hot, +33 %) | 197.8 (ff_hot, +32 %) | 634.8 (ss_cold, +217 %) | 199.7 (ss_hot, +33 %) | 233.2 (ss_cold vdd=1.08, +22 %) | 50.68 (ss_hot, +238 %) | 0.06177 (tt, +94 %) | 451.7 (tt sample 17, +51 %) | 229.3 (tt sample 14, +53 %) | 0.388 (ff_cold, +61 %) | 8.39 (ff_cold, +16 %) | none |
| n5_q30 | 397.9 (ff_hot, +33 %) | 200.7 (ff_hot, +34 %) | 632.2 (ss_cold, +216 %) | 200.1 (ss_hot, +33 %) | 233.7 (ss_cold vdd=1.08, +22 %) | 50.68 (ss_hot, +238 %) | 0.06208 (tt, +94 %) | 453.6 (tt sample 17, +51 %) | 246.6 (tt sample 14, +64 %) | 0.388 (ff_cold, +61 %) | 8.97 (ff_hot, +10 %) | drc (prim_tile_sram8t_2x2/M1.b, sram8t/M1.b) |
| n5_q45 | no value | no value | no value | no value | no value | 83.65 (ss_hot, +458 %) | no value | no value | no value | 0.388 (ff_cold, +61 %) | 9.79 (ff_hot, +2 %) | drc (prim_tile_sram8t_2x2/Gat.a, prim_tile_sram8t_2x2/M1.b, sram8t/Gat.a, sram8t/M1.b); lvs (prim_tile_sram8t_2x2, sram8t), hold_snm, read_snm, write_trip, write_delay, write_delay_low_supply, hold_leakage, hold_snm_mc, read_snm_mc |
| n5n1_70 | 404.4 (ff_hot, +35 %) | 180.9 (ff_hot, +21 %) | 637.3 (ff_cold, +219 %) | 195.2 (ss_hot, +35 %) | 228 (ss_cold vdd=1.08, +24 %) | 51.27 (ss_hot, +242 %) | 0.0598 (tt, +94 %) | 449.8 (tt sample 14, +50 %) | 235.6 (tt sample 16, +57 %) | 0.388 (ff_cold, +61 %) | 8.75 (ff_hot, +12 %) | none |
| n5n1_70_q29 | 407.1 (ff_hot, +36 %) | 191.7 (ff_hot, +28 %) | 635 (ss_cold, +217 %) | 198.1 (ss_hot, +34 %) | 231 (ss_cold vdd=1.08, +23 %) | 51.27 (ss_hot, +242 %) | 0.06175 (tt, +94 %) | 456.6 (tt sample 17, +52 %) | 227.6 (tt sample 14, +52 %) | 0.388 (ff_cold, +61 %) | 8.62 (ff_hot, +14 %) | none |
| n5n1_60_q29 | 409.3 (ff_hot, +36 %) | 172 (ff_hot, +15 %) | 635.2 (ss_cold, +218 %) | 194.4 (ss_hot, +35 %) | 226.6 (ss_cold vdd=1.08, +24 %) | 47.47 (ss_hot, +216 %) | 0.05485 (tt, +95 %) | 459 (tt sample 8, +53 %) | 209.7 (tt sample 14, +40 %) | 0.388 (ff_cold, +61 %) | 8.8 (ff_hot, +12 %) | read_snm |

## Write energy

Per bit and per flip in fJ (1 to 0, then 0 to 1) and the saving against the 6T in the same run. The costliest corner is the one with the largest mean of the 8T's two flips.

| key | 8T at tt | 6T at tt | saving at tt (%) | costliest corner | 8T there | 6T there | saving there (%) | least saving (%) |
|---|---|---|---|---|---|---|---|---|---|
| 8t_06 | 53.5 / 59.6 | 42.9 / 42.0 | -41.7 | ff_hot | 54.2 / 62.8 | 44.3 / 43.3 | -44.8 | -45.5 (ff_cold) |
| 8t_08 | 54.5 / 59.7 | 42.9 / 42.0 | -41.9 | ff_hot | 55.1 / 62.5 | 44.3 / 43.3 | -44.2 | -44.9 (ff_cold) |
| 8t_30 | 69.4 / 66.8 | 42.9 / 42.0 | -61.9 | ff_cold | 72.6 / 71.3 | 43.6 / 42.7 | -67.2 | -67.2 (ff_cold) |
| q25 | 53.6 / 59.7 | 42.9 / 42.0 | -42.0 | ff_hot | 54.3 / 62.8 | 44.3 / 43.3 | -45.0 | -45.8 (ff_cold) |
| q29 | 53.6 / 59.8 | 42.9 / 42.0 | -42.2 | ff_hot | 54.3 / 62.9 | 44.3 / 43.3 | -45.3 | -46.0 (ff_cold) |
| n5_n1wide | 53.0 / 59.2 | 42.9 / 42.0 | -40.8 | ff_hot | 53.8 / 62.7 | 44.3 / 43.3 | -44.7 | -45.1 (ff_cold) |
| n5_q20 | 52.5 / 57.7 | 42.9 / 42.0 | -37.3 | ff_hot | 53.2 / 60.9 | 44.3 / 43.3 | -40.5 | -41.0 (ff_cold) |
| n5_q29 | 52.5 / 57.9 | 42.9 / 42.0 | -37.8 | ff_hot | 53.3 / 61.1 | 44.3 / 43.3 | -41.0 | -41.6 (ff_cold) |
| n5_q30 | 53.4 / 57.9 | 42.9 / 42.0 | -37.7 | ff_hot | 54.1 / 60.7 | 44.3 / 43.3 | -40.0 | -40.7 (ff_cold) |
| n5_q45 | 67.9 / 65.4 | 42.9 / 42.0 | -58.5 | ff_cold | 71.2 / 70.0 | 43.6 / 42.7 | -64.0 | -64.0 (ff_cold) |
| n5n1_70 | 53.3 / 59.1 | 42.9 / 42.0 | -40.5 | ff_hot | 54.0 / 62.1 | 44.3 / 43.3 | -43.4 | -44.1 (ff_cold) |
| n5n1_70_q29 | 53.4 / 59.3 | 42.9 / 42.0 | -41.0 | ff_hot | 54.0 / 62.3 | 44.3 / 43.3 | -43.8 | -44.6 (ff_cold) |
| n5n1_60_q29 | 53.1 / 58.8 | 42.9 / 42.0 | -39.8 | ff_hot | 53.8 / 61.7 | 44.3 / 43.3 | -42.4 | -43.2 (ff_cold) |

### Parts of the 8T's energy at tt

Each part for the two flips in fJ. The column, row and cell parts are per bit, and each row line is the whole word's, driver included.

| key | column | row lines per bit | cell supply | precharge | W | WB | WL | R |
|---|---|---|---|---|---|---|---|---|
| 8t_06 | 37.2 / 42.3 | 16.4 / 17.3 | 3.6 / 8.7 | 19.1 / 19.1 | 41.2 / 49.0 | 20.9 / 18.7 | 31.7 / 28.3 | 37.1 / 42.3 |
| 8t_08 | 37.7 / 42.0 | 16.8 / 17.6 | 3.5 / 8.3 | 19.8 / 19.2 | 41.6 / 49.3 | 21.8 / 19.6 | 33.5 / 29.6 | 37.2 / 42.5 |
| 8t_30 | 50.1 / 46.5 | 19.3 / 20.3 | 16.4 / 13.4 | 19.2 / 18.6 | 42.1 / 48.0 | 47.5 / 35.7 | 27.5 / 35.9 | 37.3 / 42.8 |
| q25 | 37.2 / 42.4 | 16.4 / 17.3 | 3.6 / 8.8 | 19.1 / 19.1 | 41.2 / 49.0 | 20.8 / 18.7 | 31.7 / 28.3 | 37.1 / 42.3 |
| q29 | 37.2 / 42.5 | 16.4 / 17.3 | 3.6 / 8.9 | 19.1 / 19.1 | 41.2 / 49.0 | 20.8 / 18.8 | 31.7 / 28.2 | 37.1 / 42.3 |
| n5_n1wide | 37.6 / 43.1 | 15.4 / 16.1 | 3.9 / 9.3 | 19.3 / 19.2 | 35.8 / 42.1 | 21.3 / 19.0 | 32.6 / 29.1 | 33.5 / 38.5 |
| n5_q20 | 37.4 / 42.0 | 15.1 / 15.7 | 3.5 / 8.3 | 19.4 / 19.2 | 35.0 / 41.1 | 20.8 / 18.5 | 31.7 / 27.9 | 33.2 / 38.3 |
| n5_q29 | 37.5 / 42.2 | 15.1 / 15.7 | 3.6 / 8.5 | 19.4 / 19.2 | 35.0 / 41.1 | 20.7 / 18.6 | 31.7 / 27.9 | 33.2 / 38.3 |
| n5_q30 | 37.9 / 41.8 | 15.5 / 16.1 | 3.5 / 8.1 | 20.0 / 19.2 | 35.3 / 41.4 | 21.6 / 19.4 | 33.5 / 29.3 | 33.2 / 38.5 |
| n5_q45 | 50.3 / 46.4 | 17.6 / 19.0 | 16.4 / 13.3 | 19.4 / 18.6 | 35.6 / 40.0 | 44.8 / 37.9 | 27.6 / 35.8 | 33.2 / 38.5 |
| n5n1_70 | 37.0 / 42.0 | 16.3 / 17.1 | 3.5 / 8.4 | 19.1 / 19.1 | 40.7 / 47.4 | 20.9 / 18.7 | 31.7 / 28.3 | 36.9 / 42.2 |
| n5n1_70_q29 | 37.1 / 42.2 | 16.3 / 17.1 | 3.5 / 8.6 | 19.1 / 19.1 | 40.7 / 47.5 | 20.8 / 18.8 | 31.7 / 28.2 | 36.9 / 42.2 |
| n5n1_60_q29 | 37.0 / 41.9 | 16.2 / 16.9 | 3.4 / 8.3 | 19.1 / 19.1 | 40.2 / 45.9 | 20.8 / 18.8 | 31.7 / 28.1 | 36.8 / 42.1 |

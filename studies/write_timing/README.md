# Write timing

The write bench (`benches/write.sp`) runs the block's one-pulse word write on one extracted sram8t,
writing 0 and then 1, each from the opposite state. Beside it one extracted sram6t does its ordinary
one-pulse write on its own bitlines, driver and precharge. Each column has a PMOS precharge pair and
an NMOS write driver on each bitline (sg13_lv_pmos and sg13_lv_nmos, W/L 1.0/0.13 um, as in the
review cases), full swing, and for the other seven rows the capacitors of the study "Bitline load
per row". Every control edge is 20 ps but W's return to hold, which is 100 ps. The transient runs
3 ns with a step cap of 2 ps throughout, and both cells start storing 1 from `.ic` without `uic`.

The timing of the write is set by the deck's parameters, which `--at NAME=VALUE` overrides. Every
trial below is one such run. `write.toml` in this folder adds the eight crossings of the crossings
study to the locked corners and runs the deck as the bench `write_timing`:

    signoff sim studies/write_timing/write.toml write_timing --samples 0 --at lead=20p --at restore=250p

| parameter | meaning | chosen |
|---|---|---|
| `pre` | precharge off (its gate's 50 % point) ahead of W falling | 20 ps |
| `drive` | write driver on, after W falling | 0 ps |
| `lead` | WL and R rising, after W falling | 20 ps |
| `restore` | WB returning to hold, after WL and R rise | 250 ps |
| `wlag` | W returning to hold, after WB | 100 ps |
| `wedge` | W's rising edge as it returns, 0 to 100 % | 100 ps |
| `access` | WL and R pulse, 50 % to 50 % | 450 ps |
| `pcon` | precharge on, after WL and R fall (the driver turns off with them) | 20 ps |

Times are between 50 % points. The 6T's WL rises and falls with the 8T's WL and R, and its driver
and precharge switch with the 8T's.

## Chosen timing

| event | from W falling |
|---|---|
| precharge off | -20 ps |
| W falls, WB rises (the cut), write driver on | 0 ps |
| WL and R rise | 20 ps |
| WB returns to hold (the restore) | 270 ps |
| W returns to hold, on a 100 ps edge from 320 to 420 ps | 370 ps |
| WL and R fall, write driver off | 470 ps |
| precharge on | 490 ps |
| driven bitline back at 90 % of vdd, worst locked corner (ss, 125 C) | 629 ps |

The cut lasts 270 ps on P3 and 370 ps on N5, and the accesses are open for 450 ps. The reasons:

- A lead of 20 ps lets the cut's edge finish before the access edge starts. Shorter leads gained
  under 2 ps at ss, 125 C (B7, B8) and longer ones cost 1.8 to 8.1 ps (B3, B5).
- The driver turns on with the cut, so the bitline falls while the accesses are still shut. Turning
  it on with the accesses added 18 to 50 ps (B2, B4, B6).
- WB returns 250 ps after the accesses open, after QB's 90 % point at every corner and crossing
  (at the latest 212.5 ps, at ss, -40 C, 1.08 V), so the delay is measured with the feedback cut.
- W returns 100 ps after WB, on a 100 ps edge. The write's edge is QB's last crossing of its 90 %
  level inside the write's window, and W's rising edge couples into QB through N5's overlap and
  through node b, which Q (still near half the supply while the cut holds) has not discharged
  through N1. With W and WB back together on 20 ps edges (F1), that kick lifted the QB of a written
  1 back through its level at twelve of the fifteen corners and timed the write at the kick's
  return, up to 294.4 ps at ss, -40 C and 302.6 ps at ss, -40 C, 1.08 V. Once WB is back, P2 and P3
  pull Q up, N1 discharges b, and the later W finds QB held. Every neighbour of the chosen point
  in the trial grid (F6, F8, F12) cleared every corner as well.
- The accesses close 200 ps after WB returns. Writing 1, the 8T's Q rises only through N3 while the
  feedback is cut and through P2 and P3 once WB returns, so Q is the slowest node. After 150 ps
  (B1) it stands at 81.9 % of vdd as the accesses close at ss, -40 C, 1.08 V, next to the bench's
  80 % limit; after 200 ps, at 90.8 %.
- The precharge's edges and the drivers' edges never overlap. Removing the 20 ps gaps (E1) moved
  no delay by more than 0.2 ps at any corner, so the gaps cost only cycle time.

## Results at the chosen timing

From `signoff sim studies/write_timing/write.toml write_timing --samples 0 --at wlag=0,50p,100p,140p
--at wedge=20p,60p,100p --out build/studies/write_timing/grid`, the trial grid of the table below,
on commit c604cbd, 2026-12-25, signoff 1.6c. The chosen point is the deck's default (F9). The tree
held uncommitted changes to the ncurve bench only, which this bench does not read.

| corner | delay_ps | delay0_ps | delay1_ps | access0_ps | access1_ps | delay6t0_ps | delay6t1_ps | restore_slack_ps | written_pct | precharge_ps | meas_gap_ps |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 146.3 | 146.3 | 95.4 | 126.3 | 75.4 | 125.7 | 74.3 | 223.7 | 96.0 | 109.8 | 0.000 |
| tt, -40 C | 140.2 | 140.2 | 93.4 | 120.2 | 73.4 | 119.7 | 72.4 | 229.8 | 96.4 | 103.7 | 0.000 |
| tt, 125 C | 157.9 | 157.9 | 106.3 | 137.9 | 86.3 | 139.9 | 83.1 | 212.1 | 95.4 | 114.4 | 0.001 |
| ss, -40 C | 175.9 | 175.9 | 108.3 | 155.9 | 88.3 | 152.7 | 87.1 | 194.1 | 95.3 | 124.9 | 0.000 |
| ss, 125 C | 199.1 | 199.1 | 123.0 | 179.1 | 103.0 | 177.5 | 101.8 | 170.9 | 93.6 | 139.3 | 0.000 |
| ff, -40 C | 115.3 | 115.3 | 81.9 | 95.3 | 61.9 | 96.5 | 59.9 | 254.7 | 96.8 | 82.6 | 0.000 |
| ff, 125 C | 128.3 | 128.3 | 97.9 | 108.3 | 77.9 | 113.5 | 70.2 | 241.7 | 96.1 | 90.0 | 0.000 |
| sf, -40 C | 146.2 | 146.2 | 107.9 | 126.2 | 87.9 | 128.6 | 85.5 | 223.8 | 96.6 | 92.8 | 0.000 |
| sf, 125 C | 162.4 | 162.4 | 123.7 | 142.4 | 103.7 | 147.4 | 97.7 | 207.6 | 95.8 | 101.9 | 0.001 |
| fs, -40 C | 138.7 | 138.7 | 81.9 | 118.7 | 61.9 | 116.1 | 61.6 | 231.3 | 96.1 | 113.4 | 0.000 |
| fs, 125 C | 156.1 | 156.1 | 94.8 | 136.1 | 74.8 | 136.5 | 72.8 | 213.9 | 95.0 | 125.9 | 0.001 |
| ss, -40 C, 1.08 V | 232.5 | 232.5 | 140.7 | 212.5 | 120.7 | 207.3 | 119.0 | 137.5 | 91.7 | 157.8 | 0.000 |
| ss, -40 C, 1.32 V | 143.0 | 143.0 | 89.7 | 123.0 | 69.7 | 121.1 | 68.8 | 227.0 | 96.4 | 104.7 | 0.000 |
| ff, 125 C, 1.08 V | 151.5 | 151.5 | 113.5 | 131.5 | 93.5 | 136.6 | 86.4 | 218.5 | 95.7 | 103.8 | 0.000 |
| ff, 125 C, 1.32 V | 112.3 | 112.3 | 87.7 | 92.3 | 67.7 | 97.7 | 59.3 | 257.7 | 96.3 | 80.2 | 0.001 |

Both cells wrote both values at every corner. `written_pct` is the least distance of the 8T's
written nodes from the wrong rail as the accesses close, in % of vdd, and `precharge_ps` runs from
the precharge turning on to the driven bitline at 90 % of vdd. `restore_slack_ps` runs from QB's
90 % point to W's return, the lesser of the two writes. `meas_gap_ps` is the largest difference
between the post script's four delays and ngspice's own `meas` of them on the same run, and a gap
above 1 ps voids the run. The 6T's delays run from its WL rising. Writing 0 is the slower
direction everywhere. There QB is pulled up, by P1 (0.15 um) and by N4 from the floating BLB,
while writing 1 pulls it down through N4 to the driven BLB. The 8T's write delay stays at most
199.1 ps at the locked corners, under the 240 ps aim, and at most 232.5 ps at the crossings.

The 30 mismatch samples at tt (`signoff sim signoff/wolcellkit.toml write --samples 30 --corner tt
-j 4 --out build/studies/write_mc`, on commit 758653b, 2026-12-25, signoff 1.6c) all wrote.
delay_ps ran from 137.3 to 153.9 ps (sigma 3.69 ps, worst sample 6), delay1_ps reached at most
102.8 ps (sample 9), the 6T's delay at most 132.9 ps (sample 27), restore_slack_ps was at least
216.1 ps (sample 6), written_pct at least 95.7 % (sample 26) and meas_gap_ps at most 0.001 ps.

## Timings tried

Trials A to E were run before the write's edge became QB's last crossing of its level: they took
the first crossing after the trigger, so a kick through the level counted as the edge. Each ran
`signoff sim studies/write_timing/write.toml write_timing --samples 0` with the parameters
listed, at the fifteen corners above, on commit 2a867c6 with the bench's files not yet committed,
2026-12-25. W and WB returned together on 20 ps edges. The delay columns give the 8T's delay_ps at
the worst locked corner and the worst crossing among the corners that wrote.

| trial | lead | driver on | restore | access | worst locked | worst crossing | least written_pct | writes that failed |
|---|---|---|---|---|---|---|---|---|
| A | 60 ps | with the cut | 200 ps | 300 ps | 173.9 ps (tt, 125 C) | 175.6 ps (fs, 125 C) | 85.5 % | write 1 at ss -40 C, ss 125 C, ss -40 C 1.08 V (Q 0.952, 0.938, 0.704 V as the accesses close) |
| B1 | 20 ps | with the cut | 250 ps | 400 ps | 199.1 ps (ss, 125 C) | 232.5 ps (ss, -40 C, 1.08 V) | 81.9 % | none |
| B2 | 20 ps | with the accesses | 250 ps | 400 ps | 217.4 ps | 252.2 ps | 81.4 % | none |
| B3 | 40 ps | with the cut | 250 ps | 400 ps | 200.9 ps | 233.0 ps | 82.3 % | none |
| B4 | 40 ps | with the accesses | 250 ps | 400 ps | 237.4 ps | 272.2 ps | 81.3 % | none |
| B5 | 60 ps | with the cut | 250 ps | 400 ps | 207.2 ps | 234.8 ps | 82.6 % | none |
| B6 | 60 ps | with the accesses | 250 ps | 400 ps | 257.4 ps | 292.2 ps | 81.3 % | none |
| B7 | 0 ps | with the cut | 250 ps | 400 ps | 197.4 ps | 232.1 ps | 81.4 % | none |
| B8 | 10 ps | with the cut | 250 ps | 400 ps | 198.3 ps | 232.3 ps | 81.6 % | none |
| C1 | 20 ps | with the cut | 100 ps | 250 ps | 207.7 ps | 167.4 ps (sf, 125 C) | 82.7 % | write 1 at ss -40 C 1.08 V (Q 0.745 V) |
| C2 | 20 ps | with the cut | 150 ps | 300 ps | 204.1 ps | 161.0 ps (sf, 125 C) | 86.1 % | write 1 at ss -40 C 1.08 V (Q 0.848 V) |
| C3 | 20 ps | with the cut | 200 ps | 300 ps | 157.9 ps (tt, 125 C) | 162.5 ps (sf, 125 C) | 84.9 % | write 1 at ss -40 C, ss 125 C, ss -40 C 1.08 V (Q 0.943, 0.917, 0.688 V) |
| C4 | 20 ps | with the cut | 200 ps | 350 ps | 199.1 ps | 219.4 ps | 80.8 % | none |
| C5 | 20 ps | with the cut | 200 ps | 400 ps | 199.1 ps | 219.4 ps | 90.3 % | none |
| C6 | 20 ps | with the cut | 250 ps | 450 ps | 199.1 ps | 232.5 ps | 90.8 % | none (chosen) |
| C7 | 20 ps | with the cut | 250 ps | 500 ps | 199.1 ps | 232.5 ps | 94.4 % | none |
| E1 | as C6, `pre` and `pcon` 0 | | | | 199.0 ps | 232.4 ps | 90.7 % | none |

Unless the table says otherwise, the worst locked corner is ss, 125 C and the worst crossing ss,
-40 C, 1.08 V. Taken at the last crossing, C6 times the 8T's write 1 at the kick of W's return
(F1 below). Every failed write was the 8T's write 1 failing the 80 % test as the accesses
close. Read from those runs' `write.dat` files, every one of them had settled written by the end
of its window. In C4 and C5 the restore lands before QB's 90 % point at ss, -40 C, 1.08 V, which
is why that crossing reads 13 ps faster than in C6. In C1 the early restore slowed the 8T's write 1
at ss, 125 C to 161.0 ps, against 123.0 ps with the restore after it.

### W's return

Trials F1 to F12 are the grid of the results above, with the last-crossing edge and otherwise the
timing of C6. The columns give the 8T's delay_ps at the worst locked corner and the worst
crossing, and the least restore_slack_ps over the fifteen corners.

| trial | wlag | wedge | worst locked | worst crossing | least restore slack | kicked back through the level (restore_slack1_ps negative) |
|---|---|---|---|---|---|---|
| F1 | 0 ps | 20 ps | 294.4 ps (ss, -40 C) | 302.6 ps | -32.6 ps | twelve corners, all but ff 125 C at 1.2 V and 1.32 V and fs 125 C |
| F2 | 0 ps | 60 ps | 302.4 ps (ss, -40 C) | 312.0 ps | -42.0 ps | ss -40 C, sf -40 C, ss -40 C 1.08 V |
| F3 | 0 ps | 100 ps | 199.1 ps | 322.1 ps | -52.1 ps | ss -40 C 1.08 V |
| F4 | 50 ps | 20 ps | 330.8 ps (ss, -40 C) | 343.5 ps | -23.5 ps | ss -40 C, ss 125 C, ss -40 C 1.08 V |
| F5 | 50 ps | 60 ps | 199.1 ps | 348.8 ps | -28.8 ps | ss -40 C 1.08 V |
| F6 | 50 ps | 100 ps | 199.1 ps | 232.5 ps | 87.5 ps | none |
| F7 | 100 ps | 20 ps | 199.1 ps | 380.3 ps | -10.3 ps | ss -40 C 1.08 V |
| F8 | 100 ps | 60 ps | 199.1 ps | 232.5 ps | 137.5 ps | none |
| F9 | 100 ps | 100 ps | 199.1 ps | 232.5 ps | 137.5 ps | none (chosen) |
| F10 | 140 ps | 20 ps | 199.1 ps | 232.5 ps | 177.5 ps | none |
| F11 | 140 ps | 60 ps | 199.1 ps | 232.5 ps | 177.5 ps | none |
| F12 | 140 ps | 100 ps | 199.1 ps | 232.5 ps | 177.5 ps | none |

Unless the table says otherwise, the worst locked corner is ss, 125 C and the worst crossing ss,
-40 C, 1.08 V. A write kicked back through its level is timed at the kick's return, 10 to 52 ps
after W's 50 % point, which is why the delay of a failing trial grows with the lag. In the trials
where no corner is kicked, every delay equals F9's within 0.1 ps and written_pct within 0.5 %. W's
rising edge must therefore come from the block's row driver no faster than 100 ps, and no sooner
than 100 ps after WB's, while the accesses are still open.

## Restoring after the accesses close

The architecture (section 7, "The 8x8 block") and the design review (second round, DR-11) give a
restore after the accesses close as a write of 1 that fails at ss, -40 C. The post script refuses
that order, so these runs (`--at restore=500p` and `--at restore=1000p`, each with `--at
period=2.5n` so that the cell has 1.2 ns or more to settle after the restore, otherwise as C6)
printed no delay. The values below were read from
each run's `write.dat` with `wolcellkit.measure.delay`.

| restore, after the accesses close | 8T's Q as the accesses close | 8T after the restore |
|---|---|---|
| 50 ps (D1) | 0.385 to 0.615 of vdd | wrote 1 at all fifteen corners |
| 550 ps (D2) | the same | lost the 1 (Q at 0) at ff -40 C, ff 125 C at all three supplies and sf at both temperatures; wrote 1 at the other nine corners, ss -40 C among them |

The runs did not probe the cause. One reading is that while both accesses are shut and the
feedback is cut, Q floats near half the supply and P1, whose gate is Q, charges QB, so that a
strong PMOS (ff, sf) takes QB past the trip of Q's inverter before the feedback returns. This bench
did not reproduce a failure at ss, -40 C with a late restore. The
chosen timing restores while the accesses are open, as the architecture's section 7 sets out.

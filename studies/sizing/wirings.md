# Wirings of the 8T: results

Written by studies/sizing/wirings.py, commit d2064f5 (ngspice-45), 4 workers, 6 s. Do not edit.

Schematic netlists at 1.2 V with ideal sources. Every wiring has the 8T's starting widths.

## P3 in Q's pull-down

Q stores 0. Hold has every access off, and the read has R high with BLB at vdd. The read on Q raises WL at 100 ps with BL at vdd, and its time is from WL's 50 % point to QB falling through vdd/2. abs(Vtp) and Vtn are constant-current thresholds of a P3-sized PMOS and an N4-sized NMOS (100 nA x W/L, abs(Vds) = 0.1 V, no body bias).

| corner | Q, hold (mV) | Q, read (mV) | abs(Vtp) (mV) | Vtn (mV) | read on Q: QB falls (ps) | read on Q: Q at 3 ns (mV) | hold SNM (mV) | read SNM (mV) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | 195 | 195 | 498 | 490 | 444 | 1200 | 180 | 180 |
| tt_hot | 161 | 161 | 357 | 369 | 188 | 1200 | 116 | 116 |
| ss_cold | 253 | 253 | 577 | 559 | 1018 | 1200 | 194 | 194 |
| ss_hot | 187 | 187 | 445 | 447 | 319 | 1200 | 143 | 143 |
| ff_cold | 161 | 161 | 417 | 421 | 235 | 1200 | 150 | 150 |
| ff_hot | 176 | 176 | 269 | 296 | 124 | 1200 | 84 | 84 |

## Write 1 with both accesses on Q

Every cell starts with Q at 0 and QB at vdd, and BLB is held at vdd (the write of 1 on Q) or at 0 (the cell's own write of 1 on QB). R rises at 100 ps and falls 2 ns later, with 20 ps edges. In the cut wiring W falls and WB rises 50 ps before R, and both return 100 ps after R falls. Times are from R's 50 % point, so a time above 2000 ps is a flip after R has fallen. Q max is taken while R is high, and Q at the end 1.8 ns after the restore.

### N4 on Q, feedback on (W high, WB low)

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 127 | never | never | 0 |
| tt_hot | 149 | never | never | 0 |
| ss_cold | 111 | never | never | 0 |
| ss_hot | 131 | never | never | 0 |
| ff_cold | 147 | never | never | 0 |
| ff_hot | 170 | never | never | 0 |

### N4 on Q, N5 in Q's pull-down, feedback cut (W low, WB high) around R

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 697 | 768 | 416 | 1200 |
| tt_hot | 813 | 294 | 181 | 1200 |
| ss_cold | 592 | 2126 | 951 | 1200 |
| ss_hot | 744 | 536 | 300 | 1200 |
| ff_cold | 763 | 348 | 220 | 1200 |
| ff_hot | 874 | 183 | 121 | 1200 |

### sram8t as built, write 1 through N4 on QB, BLB low

| corner | Q max (mV) | Q rises through vdd/2 (ps) | QB falls through vdd/2 (ps) | Q at end (mV) |
|---|---|---|---|---|
| tt_cold | 1200 | 150 | 26 | 1200 |
| tt_hot | 1200 | 166 | 27 | 1200 |
| ss_cold | 1200 | 195 | 31 | 1200 |
| ss_hot | 1200 | 214 | 32 | 1200 |
| ff_cold | 1200 | 117 | 21 | 1200 |
| ff_hot | 1200 | 133 | 24 | 1200 |

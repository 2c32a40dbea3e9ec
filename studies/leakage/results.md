Written by studies/leakage/table.py from `signoff sim studies/leakage/leakage.toml leakage --corner tt_m40,tt_m25,tt_m10,tt_5,tt_20,tt_27,tt_35,tt_50,tt_65,tt_80,tt_95,tt_110,tt_125,ss_m40,ss_m25,ss_m10,ss_5,ss_20,ss_27,ss_35,ss_50,ss_65,ss_80,ss_95,ss_110,ss_125,ff_m40,ff_m25,ff_m10,ff_5,ff_20,ff_27,ff_35,ff_50,ff_65,ff_80,ff_95,ff_110,ff_125 -j 2 --out build/studies/leakage/sim`, commit 72cc20b (ngspice-45, signoff 1.6c). Do not edit.

# Hold leakage over temperature: results

Hold leakage of the extracted cells at 1.2 V, the worse of the two stored values, in pA. It is all current drawn from the lines held at vdd, which are VDD, BL and BLB for both cells and W for the 8T. The 8T's worse stored value is in brackets (1 for Q high).

| temp (C) | 8T tt | 6T tt | 8T ss | 6T ss | 8T ff | 6T ff |
|---|---|---|---|---|---|---|
| -40 | 31.51 (1) | 8.76 | 8.12 (1) | 2.24 | 123.43 (1) | 36.22 |
| -25 | 35.77 (1) | 10.34 | 9.04 (1) | 2.52 | 145.62 (1) | 47.71 |
| -10 | 40.97 (1) | 12.77 | 10.01 (1) | 2.82 | 177.37 (1) | 68.40 |
| 5 | 48.11 (1) | 17.06 | 11.08 (1) | 3.21 | 227.55 (1) | 107.16 |
| 20 | 59.21 (1) | 25.23 | 12.36 (1) | 3.79 | 312.12 (1) | 179.96 |
| 27 | 66.74 (1) | 31.38 | 13.10 (1) | 4.19 | 370.49 (1) | 232.72 |
| 35 | 78.17 (1) | 41.19 | 14.12 (1) | 4.83 | 458.51 (1) | 314.23 |
| 50 | 112.09 (1) | 72.02 | 16.93 (1) | 6.91 | 712.12 (1) | 555.38 |
| 65 | 173.41 (1) | 130.18 | 22.02 (1) | 11.26 | 1145.72 (1) | 976.17 |
| 80 | 310.06 (0) | 236.72 | 31.83 (1) | 20.30 | 1973.15 (0) | 1689.83 |
| 95 | 561.87 (0) | 426.23 | 58.96 (0) | 38.75 | 3352.42 (0) | 2868.15 |
| 110 | 1000.11 (0) | 754.09 | 122.06 (0) | 75.42 | 5574.75 (0) | 4765.94 |
| 125 | 1747.94 (0) | 1307.13 | 252.45 (0) | 146.51 | 9080.42 (0) | 7753.68 |

Written by studies/leakage/table.py from `signoff sim build/dev/leakstudy.toml leakage --corner tt_m40,tt_m25,tt_m10,tt_5,tt_20,tt_27,tt_35,tt_50,tt_65,tt_80,tt_95,tt_110,tt_125,ss_m40,ss_m25,ss_m10,ss_5,ss_20,ss_27,ss_35,ss_50,ss_65,ss_80,ss_95,ss_110,ss_125,ff_m40,ff_m25,ff_m10,ff_5,ff_20,ff_27,ff_35,ff_50,ff_65,ff_80,ff_95,ff_110,ff_125 -j 2 --out build/studies/leakage/sim`, commit 3057f41 plus uncommitted changes (ngspice-45, signoff 1.6c). Do not edit.

# Hold leakage over temperature: results

Hold leakage of the extracted cells at 1.2 V, the worse of the two stored values, in pA. The 8T's worse stored value is in brackets (1 for Q high).

| temp (C) | 8T tt | 6T tt | 8T ss | 6T ss | 8T ff | 6T ff |
|---|---|---|---|---|---|---|
| -40 | 17.34 (1) | 8.76 | 4.53 (1) | 2.24 | 68.69 (1) | 36.22 |
| -25 | 19.92 (1) | 10.34 | 5.05 (1) | 2.52 | 84.12 (1) | 47.71 |
| -10 | 23.39 (1) | 12.77 | 5.62 (1) | 2.82 | 108.86 (1) | 68.40 |
| 5 | 28.73 (1) | 17.06 | 6.27 (1) | 3.21 | 151.81 (1) | 107.16 |
| 20 | 38.00 (1) | 25.23 | 7.12 (1) | 3.79 | 228.93 (1) | 179.96 |
| 27 | 44.66 (1) | 31.38 | 7.64 (1) | 4.19 | 283.74 (1) | 232.72 |
| 35 | 55.07 (1) | 41.19 | 8.43 (1) | 4.83 | 367.63 (1) | 314.23 |
| 50 | 91.65 (0) | 72.02 | 10.79 (1) | 6.91 | 644.08 (0) | 555.38 |
| 65 | 168.78 (0) | 130.18 | 15.42 (1) | 11.26 | 1137.32 (0) | 976.17 |
| 80 | 310.06 (0) | 236.72 | 28.94 (0) | 20.30 | 1973.14 (0) | 1689.83 |
| 95 | 561.87 (0) | 426.23 | 58.96 (0) | 38.75 | 3352.41 (0) | 2868.15 |
| 110 | 1000.11 (0) | 754.09 | 122.06 (0) | 75.42 | 5574.74 (0) | 4765.94 |
| 125 | 1747.94 (0) | 1307.13 | 252.44 (0) | 146.51 | 9080.40 (0) | 7753.68 |

Written by `studies/leakage/offsum.py build/studies/leakage/sim/spec/leakage/tt_27 build/studies/leakage/sim/spec/leakage/tt_125`, commit 72cc20b (ngspice-45), on the run folders of `signoff sim studies/leakage/leakage.toml leakage --corner tt_m40,tt_m25,tt_m10,tt_5,tt_20,tt_27,tt_35,tt_50,tt_65,tt_80,tt_95,tt_110,tt_125,ss_m40,ss_m25,ss_m10,ss_5,ss_20,ss_27,ss_35,ss_50,ss_65,ss_80,ss_95,ss_110,ss_125,ff_m40,ff_m25,ff_m10,ff_5,ff_20,ff_27,ff_35,ff_50,ff_65,ff_80,ff_95,ff_110,ff_125 -j 2 --out build/studies/leakage/sim`. Do not edit.

# Hold leakage against its lone devices

Currents of sram8t at 1.2 V. The cell figure is the bench's ileak_q1_na or ileak_q0_na, all current drawn from VDD, BL, BLB and W. The full sum adds every lone terminal current drawn from those lines, and the off-current sum the channel currents of the off devices. The residual is the largest current that the lone devices' terminals leave at one of the nets Q, QB, a and b. A negative gate current leaves the device through its gate.

| run | stored | cell (pA) | full sum (pA) | off-current sum (pA) | off devices | residual (fA) |
|---|---|---|---|---|---|---|
| tt_27, 27 C | 1 | 66.74 | 66.74 (100.0 %) | 17.76 (26.6 %) | N2, N4, P1 | 15.72 |
| tt_27, 27 C | 0 | 37.77 | 37.76 (100.0 %) | 24.22 (64.1 %) | N1, N3, P2 | 1.77 |
| tt_125, 125 C | 1 | 1363.85 | 1363.85 (100.0 %) | 1268.29 (93.0 %) | N2, N4, P1 | 9.51 |
| tt_125, 125 C | 0 | 1747.94 | 1747.93 (100.0 %) | 1648.04 (94.3 %) | N1, N3, P2 | 7.95 |

Each device alone at the bias of tt_27, 27 C:

| stored | device | channel (pA) | drawn from VDD, BL, BLB and W (pA) | into the gate (pA) |
|---|---|---|---|---|
| 1 | N1 | 41.76 | 0.00 | 22.09 |
| 1 | N2 | 10.28 | 0.00 | -0.39 |
| 1 | N3 | 0.00 | 0.24 | -0.48 |
| 1 | N4 | 5.33 | 5.57 | -0.24 |
| 1 | N5 | 19.68 | 22.09 | 22.09 |
| 1 | P1 | 2.15 | 2.16 | 0.07 |
| 1 | P2 | 36.34 | 36.67 | -0.67 |
| 1 | P3 | 34.55 | 0.00 | -2.94 |
| 0 | N1 | 16.97 | 0.00 | -0.33 |
| 0 | N2 | 14.19 | 0.00 | 11.74 |
| 0 | N3 | 5.33 | 5.57 | -0.24 |
| 0 | N4 | 0.00 | 0.24 | -0.48 |
| 0 | N5 | 17.30 | 0.00 | 0.00 |
| 0 | P1 | 29.68 | 30.02 | -0.67 |
| 0 | P2 | 1.91 | 1.92 | 0.05 |
| 0 | P3 | 1.97 | 0.01 | -0.01 |

Each device alone at the bias of tt_125, 125 C:

| stored | device | channel (pA) | drawn from VDD, BL, BLB and W (pA) | into the gate (pA) |
|---|---|---|---|---|
| 1 | N1 | 663.48 | 0.00 | 35.55 |
| 1 | N2 | 675.23 | 0.00 | -0.86 |
| 1 | N3 | 0.00 | 0.85 | -1.06 |
| 1 | N4 | 376.96 | 377.77 | -0.53 |
| 1 | N5 | 627.95 | 35.55 | 35.55 |
| 1 | P1 | 216.10 | 231.00 | 0.13 |
| 1 | P2 | 718.07 | 718.67 | -1.21 |
| 1 | P3 | 715.15 | 0.00 | -4.65 |
| 0 | N1 | 1076.62 | 0.00 | -0.70 |
| 0 | N2 | 658.18 | 0.00 | 19.01 |
| 0 | N3 | 376.96 | 377.82 | -0.53 |
| 0 | N4 | 0.00 | 0.81 | -1.06 |
| 0 | N5 | 1078.03 | 0.00 | 0.00 |
| 0 | P1 | 1098.96 | 1099.57 | -1.21 |
| 0 | P2 | 194.46 | 207.39 | 0.10 |
| 0 | P3 | 236.52 | 62.35 | -0.02 |

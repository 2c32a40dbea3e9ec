Written by studies/write_swing/swing.py on 2026-12-25, commit f814eef (ngspice-45, signoff 1.6c), from these runs. Do not edit.

- grid: `signoff sim studies/write_timing/write.toml write_timing --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --at pulse=30p,40p,50p,60p,70p,80p,90p,100p,110p,120p,130p,140p,150p,200p,470p -j 2 --out build/studies/write_swing/grid`
- crossings: `signoff sim studies/write_timing/write.toml write_timing --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ss_cold_high,ff_hot_low,ff_hot_high --at pulse=30p,40p,50p,60p,70p,80p,90p,100p,110p,120p,130p,140p,150p,200p,470p -j 2 --out build/studies/write_swing/crossings`
- mismatch: `signoff sim studies/write_timing/write.toml write_timing --samples 30 --corner tt --at pulse=80p,120p -j 2 --out build/studies/write_swing/mismatch`
- energy: `signoff sim signoff/wolcellkit.toml wenergy --corner tt,ss_cold,ss_hot,ff_hot --at pulse=80p,120p,470p -j 2 --out build/studies/write_swing/energy`

# Write swing: results

## Choice

| cell | pulse | worst delay, locked corners | least swing (V) | worst of the mismatch samples at tt | pulses refused by the samples |
|---|---|---|---|---|---|
| 8T | 120p | 199.5 ps (ss_hot) | 1.200 to 1.248 | 153.0 ps (sample 6) | none |
| 6T | 80p | 211.3 ps (ss_hot) | 1.201 to 1.203 | 139.4 ps (sample 20) | none |

## Pulse grid at the locked corners

| pulse | corners | 8T worst delay | 8T least swing (V) | 8T | 6T worst delay | 6T least swing (V) | 6T |
|---|---|---|---|---|---|---|---|
| 30p | 7 | - | 0.334 to 0.744 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | - | 0.428 to 0.666 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot |
| 40p | 7 | - | 0.528 to 0.998 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | - | 0.608 to 0.935 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot |
| 50p | 7 | 451.2 ps (ff_hot) | 0.772 to 1.105 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | 316.1 ps (tt) | 0.789 to 1.203 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot |
| 60p | 7 | 423.0 ps (tt_hot) | 1.008 to 1.137 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | 379.7 ps (ss_cold) | 0.943 to 1.203 | missed at ss_cold, ss_hot |
| 70p | 7 | 428.2 ps (ss_hot) | 1.096 to 1.155 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | 256.3 ps (ss_hot) | 1.192 to 1.203 | missed at ss_hot |
| 80p | 7 | 416.5 ps (ss_hot) | 1.136 to 1.193 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | 211.3 ps (ss_hot) | 1.201 to 1.203 | met |
| 90p | 7 | 403.6 ps (ss_hot) | 1.153 to 1.221 | missed at tt, tt_cold, tt_hot, ss_cold, ss_hot, ff_cold, ff_hot | 194.1 ps (ss_hot) | 1.202 to 1.219 | met |
| 100p | 7 | 392.5 ps (ss_hot) | 1.164 to 1.236 | missed at tt_hot, ss_cold, ss_hot, ff_hot | 185.2 ps (ss_hot) | 1.202 to 1.238 | met |
| 110p | 7 | 379.0 ps (ss_hot) | 1.180 to 1.243 | missed at ss_hot | 180.0 ps (ss_hot) | 1.203 to 1.247 | met |
| 120p | 7 | 199.5 ps (ss_hot) | 1.200 to 1.248 | met | 177.1 ps (ss_hot) | 1.205 to 1.252 | met |
| 130p | 7 | 198.1 ps (ss_hot) | 1.202 to 1.250 | met | 175.9 ps (ss_hot) | 1.210 to 1.254 | met |
| 140p | 7 | 197.7 ps (ss_hot) | 1.221 to 1.251 | met | 175.7 ps (ss_hot) | 1.226 to 1.255 | met |
| 150p | 7 | 197.8 ps (ss_hot) | 1.233 to 1.251 | met | 175.9 ps (ss_hot) | 1.238 to 1.257 | met |
| 200p | 7 | 199.7 ps (ss_hot) | 1.249 to 1.253 | met | 178.2 ps (ss_hot) | 1.254 to 1.259 | met |
| 470p | 7 | 199.1 ps (ss_hot) | 1.211 | met | 177.5 ps (ss_hot) | 1.211 to 1.212 | met |

Least swing of the two writes, 8T/6T, in V:

| pulse | tt | tt_cold | tt_hot | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| 30p | 0.613/0.560 | 0.469/0.567 | 0.573/0.526 | 0.355/0.452 | 0.334/0.428 | 0.744/0.666 | 0.694/0.619 |
| 40p | 0.868/0.794 | 0.717/0.805 | 0.821/0.746 | 0.581/0.674 | 0.528/0.608 | 0.998/0.935 | 0.930/0.863 |
| 50p | 1.042/1.176 | 1.056/0.999 | 0.994/0.930 | 0.772/0.867 | 0.798/0.789 | 1.105/1.203 | 1.060/1.203 |
| 60p | 1.119/1.203 | 1.127/1.203 | 1.090/1.202 | 1.064/1.105 | 1.008/0.943 | 1.137/1.203 | 1.113/1.203 |
| 70p | 1.145/1.203 | 1.149/1.203 | 1.130/1.203 | 1.138/1.203 | 1.096/1.192 | 1.155/1.203 | 1.137/1.203 |
| 80p | 1.159/1.203 | 1.161/1.203 | 1.148/1.203 | 1.158/1.203 | 1.136/1.201 | 1.193/1.203 | 1.160/1.203 |
| 90p | 1.186/1.203 | 1.190/1.203 | 1.165/1.203 | 1.167/1.203 | 1.153/1.202 | 1.221/1.219 | 1.191/1.205 |
| 100p | 1.203/1.205 | 1.205/1.207 | 1.193/1.203 | 1.180/1.203 | 1.164/1.202 | 1.236/1.238 | 1.214/1.219 |
| 110p | 1.224/1.226 | 1.227/1.228 | 1.209/1.209 | 1.202/1.205 | 1.180/1.203 | 1.243/1.247 | 1.229/1.238 |
| 120p | 1.237/1.239 | 1.239/1.240 | 1.229/1.229 | 1.210/1.217 | 1.200/1.205 | 1.248/1.252 | 1.237/1.247 |
| 130p | 1.243/1.246 | 1.244/1.247 | 1.240/1.241 | 1.227/1.231 | 1.202/1.210 | 1.250/1.254 | 1.242/1.252 |
| 140p | 1.247/1.250 | 1.247/1.251 | 1.245/1.248 | 1.237/1.240 | 1.221/1.226 | 1.251/1.255 | 1.246/1.255 |
| 150p | 1.248/1.253 | 1.249/1.253 | 1.248/1.252 | 1.242/1.245 | 1.233/1.238 | 1.251/1.256 | 1.248/1.257 |
| 200p | 1.251/1.256 | 1.251/1.256 | 1.252/1.257 | 1.249/1.254 | 1.250/1.254 | 1.251/1.256 | 1.253/1.259 |
| 470p | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.212 | 1.211/1.212 |

## Crossings

| pulse | corners | 8T worst delay | 8T least swing (V) | 8T | 6T worst delay | 6T least swing (V) | 6T |
|---|---|---|---|---|---|---|---|
| 30p | 8 | - | 0.216 to 0.864 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | - | 0.294 to 0.784 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high |
| 40p | 8 | - | 0.378 to 1.101 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | 193.4 ps (ff_hot_high) | 0.477 to 1.323 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low |
| 50p | 8 | 428.8 ps (fs_hot) | 0.534 to 1.202 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | 298.2 ps (ss_cold_high) | 0.631 to 1.324 | missed at sf_cold, sf_hot, ss_cold_low, ss_cold_high, ff_hot_low |
| 60p | 8 | 435.3 ps (ff_hot_low) | 0.670 to 1.249 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | 215.4 ps (sf_cold) | 0.758 to 1.324 | missed at sf_hot, ss_cold_low |
| 70p | 8 | 425.7 ps (sf_hot) | 0.798 to 1.272 | missed at sf_cold, sf_hot, fs_cold, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | 180.4 ps (sf_hot) | 0.883 to 1.324 | missed at ss_cold_low |
| 80p | 8 | 418.5 ps (sf_hot) | 0.898 to 1.306 | missed at sf_cold, sf_hot, fs_hot, ss_cold_low, ss_cold_high, ff_hot_low, ff_hot_high | 460.8 ps (ss_cold_low) | 0.966 to 1.326 | missed at ss_cold_low |
| 90p | 8 | 408.9 ps (sf_hot) | 1.026 to 1.334 | missed at sf_cold, sf_hot, ss_cold_low, ff_hot_low, ff_hot_high | 300.4 ps (ss_cold_low) | 1.063 to 1.346 | missed at ss_cold_low |
| 100p | 8 | 428.5 ps (ss_cold_low) | 1.048 to 1.350 | missed at sf_cold, sf_hot, ss_cold_low, ff_hot_low | 256.4 ps (ss_cold_low) | 1.077 to 1.365 | missed at ss_cold_low |
| 110p | 8 | 417.3 ps (ss_cold_low) | 1.054 to 1.360 | missed at sf_cold, sf_hot, ss_cold_low, ff_hot_low | 234.3 ps (ss_cold_low) | 1.081 to 1.373 | met |
| 120p | 8 | 401.5 ps (ss_cold_low) | 1.059 to 1.366 | missed at sf_cold, sf_hot, ss_cold_low | 221.1 ps (ss_cold_low) | 1.082 to 1.378 | met |
| 130p | 8 | 374.2 ps (sf_hot) | 1.072 to 1.370 | missed at sf_hot, ss_cold_low | 212.7 ps (ss_cold_low) | 1.082 to 1.380 | met |
| 140p | 8 | 234.7 ps (ss_cold_low) | 1.080 to 1.373 | met | 207.5 ps (ss_cold_low) | 1.084 to 1.381 | met |
| 150p | 8 | 231.1 ps (ss_cold_low) | 1.083 to 1.376 | met | 204.7 ps (ss_cold_low) | 1.093 to 1.382 | met |
| 200p | 8 | 231.2 ps (ss_cold_low) | 1.120 to 1.377 | met | 206.4 ps (ss_cold_low) | 1.123 to 1.383 | met |
| 470p | 8 | 232.5 ps (ss_cold_low) | 1.090 to 1.333 | met | 207.3 ps (ss_cold_low) | 1.090 to 1.333 | met |

Shortest pulse of the grid meeting the rule at every crossing, as every longer one does, for the 8T: 140p.
Shortest pulse of the grid meeting the rule at every crossing, as every longer one does, for the 6T: 110p.

## Mismatch at tt, 30 samples

| pulse | cell | samples | worst delay | least written_pct | least restore_slack_ps | missed the rule |
|---|---|---|---|---|---|---|
| 80p | 8T | 30 | 399.4 ps (sample 3) | 94.2 | -29.4 | 30 of 30 |
| 80p | 6T | 30 | 139.4 ps (sample 20) | 96.5 | - | none |
| 120p | 8T | 30 | 153.0 ps (sample 6) | 95.5 | 217.0 | none |
| 120p | 6T | 30 | 131.9 ps (sample 27) | 96.5 | - | none |

## Write energy

| corner | pulse | e8t0_fj | e8t1_fj | e6t0_fj | e6t1_fj | saving_pct | bitline8t0_fj | bitline8t1_fj | bitline6t0_fj | bitline6t1_fj | 8T access after its driver's input 0/1 (ps) | 6T access after its driver's input 0/1 (ps) | reasons |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 80p | 52.06 | 56.34 | 42.18 | 41.15 | -36.91 | 18.75 | 18.25 | 17.86 | 17.13 | 99/155 | 116/113 | none |
| tt | 120p | 52.63 | 56.61 | 42.11 | 41.09 | -37.78 | 18.69 | 18.15 | 17.76 | 17.02 | 99/155 | 115/112 | none |
| tt | 470p | 52.96 | 62.24 | 42.86 | 42.05 | -48.02 | 18.90 | 19.56 | 17.91 | 17.21 | 99/153 | 115/112 | none |
| ss_cold | 80p | 51.93 | 54.22 | 41.44 | 40.42 | -34.15 | 19.15 | 18.02 | 18.42 | 17.48 | 116/175 | 135/132 | none |
| ss_cold | 120p | 52.01 | 54.78 | 41.55 | 40.63 | -34.83 | 19.01 | 18.05 | 18.20 | 17.29 | 114/181 | 134/131 | none |
| ss_cold | 470p | 52.81 | 59.30 | 42.16 | 41.49 | -42.93 | 19.19 | 20.10 | 18.35 | 17.50 | 115/177 | 134/131 | none |
| ss_hot | 80p | 50.54 | 53.95 | 41.65 | 40.69 | -32.58 | 18.82 | 17.69 | 18.37 | 17.68 | 124/193 | 144/141 | none |
| ss_hot | 120p | 51.98 | 54.93 | 41.58 | 40.74 | -34.82 | 18.93 | 18.23 | 18.12 | 17.41 | 123/194 | 144/140 | none |
| ss_hot | 470p | 52.91 | 58.56 | 42.38 | 41.70 | -40.42 | 19.22 | 20.01 | 18.29 | 17.61 | 123/191 | 143/140 | none |
| ff_hot | 80p | 52.85 | 59.22 | 43.59 | 42.55 | -39.18 | 18.22 | 14.68 | 17.12 | 16.49 | 86/130 | 102/100 | none |
| ff_hot | 120p | 53.07 | - | 43.42 | 42.25 | - | 18.18 | - | 17.04 | 16.39 | 86/129 | 102/100 | 8T write 1, at its window's end: Q 0.000 V and QB 1.198 V at 3086.7 ps, so the cell does not hold 1 |
| ff_hot | 470p | 53.55 | 65.06 | 44.27 | 43.32 | -50.17 | 18.48 | 18.86 | 17.30 | 16.66 | 86/129 | 102/100 | none |

### Each cell at its own pulse

| corner | 8T pulse | e8t0_fj | e8t1_fj | bitline8t0_fj | bitline8t1_fj | 6T pulse | e6t0_fj | e6t1_fj | bitline6t0_fj | bitline6t1_fj | saving at own pulses (%) | saving at full swing (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 120p | 52.63 | 56.61 | 18.69 | 18.15 | 80p | 42.18 | 41.15 | 17.86 | 17.13 | -37.57 | -48.01 |
| ss_cold | 120p | 52.01 | 54.78 | 19.01 | 18.05 | 80p | 41.44 | 40.42 | 18.42 | 17.48 | -35.53 | -42.93 |
| ss_hot | 120p | 51.98 | 54.93 | 18.93 | 18.23 | 80p | 41.65 | 40.69 | 18.37 | 17.68 | -35.00 | -40.43 |
| ff_hot | 120p | 53.07 | - | 18.18 | - | 80p | 43.59 | 42.55 | 17.12 | 16.49 | none, a write printed no energy | -50.18 |

## Every run of the grid

| pulse | corner | delay_ps | delay0_ps | delay1_ps | delay6t_ps | delay6t0_ps | delay6t1_ps | written_pct | written6t_pct | restore_slack_ps | 8T swing 0/1 (V) | 8T at driver off 0/1 (V) | 6T swing 0/1 (V) | 6T at driver off 0/1 (V) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30p | tt | - | 489.3 | - | - | - | - | - | - | - | 0.643/0.613 | 0.780/0.648 | 0.560/1.203 | 0.720/0.609 | 6T write 0: as the accesses close: Q 1.156 V and QB -0.023 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.022 V and QB 1.159 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | tt_cold | - | - | - | - | - | - | - | - | - | 0.469/1.006 | 0.781/0.608 | 0.567/1.203 | 0.721/0.611 | 6T write 0: as the accesses close: Q 1.160 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.969 V and QB 0.047 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | tt_hot | - | 335.4 | - | - | - | - | - | - | - | 1.053/0.573 | 0.805/0.678 | 0.526/1.203 | 0.747/0.639 | 6T write 0: as the accesses close: Q 1.149 V and QB -0.026 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.022 V and QB 1.154 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | ss_cold | - | - | - | - | - | - | - | - | - | 0.355/0.846 | 0.893/0.753 | 0.452/1.203 | 0.847/0.757 | 6T write 0: as the accesses close: Q 1.160 V and QB -0.023 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.107 V and QB 0.018 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | ss_hot | - | - | - | - | - | - | - | - | - | 0.334/0.760 | 0.915/0.779 | 0.428/1.202 | 0.872/0.783 | 6T write 0: as the accesses close: Q 1.154 V and QB -0.027 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.551 V and QB 0.425 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | ff_cold | - | 310.7 | - | - | - | - | - | - | - | 1.169/0.744 | 0.645/0.487 | 0.666/1.203 | 0.569/0.439 | 6T write 0: as the accesses close: Q 1.159 V and QB -0.020 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.020 V and QB 1.162 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | ff_hot | - | 215.2 | - | - | - | - | - | - | - | 1.185/0.694 | 0.690/0.541 | 0.619/1.203 | 0.620/0.493 | 6T write 0: as the accesses close: Q 1.146 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.023 V and QB 1.151 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | tt | - | 371.1 | - | - | - | - | - | - | - | 1.075/0.868 | 0.518/0.348 | 0.794/1.203 | 0.431/0.247 | 6T write 0: as the accesses close: Q 1.147 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.021 V and QB 1.152 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | tt_cold | - | - | - | - | - | - | - | - | - | 0.717/0.880 | 0.509/0.336 | 0.805/1.203 | 0.420/0.235 | 6T write 0: as the accesses close: Q 1.153 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.277 V and QB 0.725 V at 770.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.020 V and QB 1.157 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | tt_hot | - | 302.9 | - | - | - | - | - | - | - | 1.149/0.821 | 0.565/0.401 | 0.746/1.203 | 0.482/0.305 | 6T write 0: as the accesses close: Q 1.137 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.021 V and QB 1.144 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | ss_cold | - | - | - | - | - | - | - | - | - | 0.581/1.043 | 0.664/0.442 | 0.674/1.203 | 0.588/0.424 | 6T write 0: as the accesses close: Q 1.154 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.104 V and QB 0.018 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 40p | ss_hot | - | - | - | - | - | - | - | - | - | 0.528/0.988 | 0.714/0.502 | 0.608/1.203 | 0.644/0.489 | 6T write 0: as the accesses close: Q 1.142 V and QB -0.026 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.502 V and QB 0.478 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 40p | ff_cold | - | 196.3 | - | - | - | - | - | - | - | 1.201/0.998 | 0.353/0.202 | 0.935/1.203 | 0.268/0.088 | 6T write 0: as the accesses close: Q 1.156 V and QB -0.020 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.018 V and QB 1.155 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | ff_hot | - | 177.9 | - | - | - | - | - | - | - | 1.196/0.930 | 0.432/0.276 | 0.863/1.203 | 0.348/0.167 | 6T write 0: as the accesses close: Q 1.140 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.020 V and QB 1.142 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | tt | 440.4 | 246.0 | 440.4 | 316.1 | 316.1 | 176.7 | 86.3 | 96.2 | -70.4 | 1.194/1.042 | 0.304/0.159 | 1.176/1.202 | 0.219/0.152 | none |
| 50p | tt_cold | 439.3 | 263.5 | 439.3 | - | - | - | 87.6 | - | -69.3 | 1.194/1.056 | 0.287/0.145 | 0.999/1.211 | 0.202/0.028 | 6T write 0: as the accesses close: Q 0.680 V and QB 0.303 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 50p | tt_hot | - | 236.8 | - | - | - | - | - | - | - | 1.187/0.994 | 0.363/0.208 | 0.930/1.203 | 0.276/0.086 | 6T write 0: as the accesses close: Q 1.127 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q 0.107 V and QB 0.859 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | ss_cold | - | - | - | - | - | - | - | - | - | 0.772/1.145 | 0.451/0.198 | 0.867/1.203 | 0.355/0.147 | 6T write 0: as the accesses close: Q 1.147 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.887 V and QB 0.071 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 50p | ss_hot | - | 501.9 | - | - | - | - | - | - | - | 0.798/0.867 | 0.525/0.353 | 0.789/1.203 | 0.436/0.235 | 6T write 0: as the accesses close: Q 1.128 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.016 V and QB 1.134 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | ff_cold | 417.3 | 137.6 | 417.3 | 119.5 | 119.5 | 94.1 | 94.9 | 97.0 | -47.3 | 1.202/1.105 | 0.177/0.097 | 1.205/1.203 | 0.123/0.094 | none |
| 50p | ff_hot | 451.2 | 148.8 | 451.2 | 151.0 | 151.0 | 114.1 | 85.2 | 96.4 | -81.2 | 1.199/1.060 | 0.252/0.140 | 1.204/1.203 | 0.183/0.136 | none |
| 60p | tt | 414.7 | 181.4 | 414.7 | 156.9 | 156.9 | 118.9 | 92.9 | 96.6 | -44.7 | 1.200/1.119 | 0.166/0.082 | 1.205/1.203 | 0.109/0.080 | none |
| 60p | tt_cold | 414.5 | 176.7 | 414.5 | 151.6 | 151.6 | 118.6 | 93.6 | 96.8 | -44.5 | 1.201/1.127 | 0.150/0.075 | 1.205/1.203 | 0.098/0.073 | none |
| 60p | tt_hot | 423.0 | 193.4 | 423.0 | 181.6 | 181.6 | 135.4 | 90.5 | 96.4 | -53.0 | 1.196/1.090 | 0.218/0.110 | 1.203/1.202 | 0.150/0.107 | none |
| 60p | ss_cold | - | 396.0 | - | 379.7 | 379.7 | 234.5 | - | 95.4 | - | 1.064/1.078 | 0.272/0.122 | 1.105/1.200 | 0.181/0.116 | 8T write 1: as the accesses close: Q 0.942 V and QB 0.026 V at 2270.0 ps, so the cell does not hold 1 |
| 60p | ss_hot | - | 358.1 | - | - | - | - | - | - | - | 1.095/1.008 | 0.359/0.195 | 0.943/1.203 | 0.266/0.067 | 6T write 0: as the accesses close: Q 1.105 V and QB -0.017 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q 0.776 V and QB 0.108 V at 2270.0 ps, so the cell does not hold 1 |
| 60p | ff_cold | 404.9 | 121.6 | 404.9 | 102.8 | 102.8 | 74.0 | 95.7 | 97.0 | -34.9 | 1.202/1.137 | 0.101/0.066 | 1.206/1.203 | 0.076/0.065 | none |
| 60p | ff_hot | 415.7 | 135.5 | 415.7 | 123.7 | 123.7 | 88.8 | 93.9 | 96.5 | -45.7 | 1.200/1.113 | 0.151/0.087 | 1.205/1.203 | 0.108/0.085 | none |
| 70p | tt | 402.7 | 159.3 | 402.7 | 137.3 | 137.3 | 96.0 | 94.1 | 96.6 | -32.7 | 1.201/1.145 | 0.098/0.057 | 1.205/1.203 | 0.068/0.056 | none |
| 70p | tt_cold | 403.8 | 152.8 | 403.8 | 131.2 | 131.2 | 95.7 | 94.7 | 96.8 | -33.8 | 1.202/1.149 | 0.087/0.053 | 1.205/1.203 | 0.062/0.053 | none |
| 70p | tt_hot | 409.8 | 172.8 | 409.8 | 155.3 | 155.3 | 109.7 | 92.8 | 96.4 | -39.8 | 1.199/1.130 | 0.133/0.071 | 1.204/1.203 | 0.090/0.069 | none |
| 70p | ss_cold | 420.2 | 252.4 | 420.2 | 209.3 | 209.3 | 161.7 | 89.5 | 96.7 | -50.2 | 1.196/1.138 | 0.148/0.063 | 1.204/1.203 | 0.089/0.061 | none |
| 70p | ss_hot | 428.2 | 287.4 | 428.2 | 256.3 | 256.3 | 188.6 | 85.2 | 96.1 | -58.2 | 1.176/1.096 | 0.230/0.104 | 1.192/1.199 | 0.151/0.100 | none |
| 70p | ff_cold | 395.0 | 116.6 | 395.0 | 97.7 | 97.7 | 60.0 | 96.0 | 97.0 | -25.0 | 1.202/1.155 | 0.066/0.045 | 1.206/1.203 | 0.053/0.044 | none |
| 70p | ff_hot | 400.9 | 130.3 | 400.9 | 116.5 | 116.5 | 75.3 | 94.9 | 96.5 | -30.9 | 1.200/1.137 | 0.098/0.063 | 1.205/1.203 | 0.074/0.062 | none |
| 80p | tt | 392.4 | 150.7 | 392.4 | 129.6 | 129.6 | 76.0 | 94.8 | 96.6 | -22.4 | 1.201/1.159 | 0.066/0.042 | 1.205/1.203 | 0.049/0.041 | none |
| 80p | tt_cold | 394.3 | 144.2 | 394.3 | 123.3 | 123.3 | 73.3 | 95.3 | 96.8 | -24.3 | 1.202/1.161 | 0.060/0.040 | 1.205/1.203 | 0.046/0.038 | none |
| 80p | tt_hot | 398.0 | 163.7 | 398.0 | 146.0 | 146.0 | 92.4 | 93.7 | 96.4 | -28.0 | 1.200/1.148 | 0.088/0.052 | 1.205/1.203 | 0.063/0.051 | none |
| 80p | ss_cold | 406.1 | 206.6 | 406.1 | 176.9 | 176.9 | 131.8 | 92.1 | 96.7 | -36.1 | 1.200/1.158 | 0.084/0.044 | 1.205/1.203 | 0.054/0.043 | none |
| 80p | ss_hot | 416.5 | 239.6 | 416.5 | 211.3 | 211.3 | 153.4 | 88.8 | 96.2 | -46.5 | 1.192/1.136 | 0.142/0.064 | 1.201/1.201 | 0.089/0.062 | none |
| 80p | ff_cold | 385.4 | 115.0 | 385.4 | 96.0 | 96.0 | 58.6 | 96.3 | 97.0 | -15.4 | 1.203/1.193 | 0.032/0.019 | 1.206/1.203 | 0.028/0.016 | none |
| 80p | ff_hot | 389.3 | 128.3 | 389.3 | 113.8 | 113.8 | 68.9 | 95.3 | 96.5 | -19.3 | 1.201/1.160 | 0.062/0.043 | 1.205/1.203 | 0.052/0.041 | none |
| 90p | tt | 380.4 | 147.0 | 380.4 | 126.0 | 126.0 | 72.4 | 95.3 | 96.6 | -10.4 | 1.202/1.186 | 0.044/0.023 | 1.205/1.203 | 0.032/0.021 | none |
| 90p | tt_cold | 383.1 | 140.7 | 383.1 | 119.9 | 119.9 | 70.7 | 95.7 | 96.8 | -13.1 | 1.202/1.190 | 0.038/0.020 | 1.205/1.203 | 0.029/0.018 | none |
| 90p | tt_hot | 386.8 | 159.5 | 386.8 | 141.6 | 141.6 | 81.7 | 94.3 | 96.4 | -16.8 | 1.200/1.165 | 0.062/0.037 | 1.205/1.203 | 0.046/0.036 | none |
| 90p | ss_cold | 395.8 | 189.1 | 395.8 | 163.3 | 163.3 | 92.4 | 93.4 | 96.7 | -25.8 | 1.201/1.167 | 0.056/0.034 | 1.205/1.203 | 0.040/0.033 | none |
| 90p | ss_hot | 403.6 | 218.8 | 403.6 | 194.1 | 194.1 | 130.0 | 90.5 | 96.2 | -33.6 | 1.196/1.153 | 0.092/0.047 | 1.203/1.202 | 0.059/0.046 | none |
| 90p | ff_cold | 375.5 | 114.8 | 375.5 | 95.8 | 95.8 | 59.9 | 96.4 | 97.0 | -5.5 | 1.221/1.221 | 0.001/-0.002 | 1.219/1.231 | 0.002/-0.008 | none |
| 90p | ff_hot | 378.5 | 127.8 | 378.5 | 112.8 | 112.8 | 68.9 | 95.6 | 96.5 | -8.5 | 1.202/1.191 | 0.026/0.022 | 1.205/1.207 | 0.029/0.016 | none |
| 100p | tt | 145.6 | 145.6 | 94.6 | 124.7 | 124.7 | 73.7 | 95.6 | 96.6 | 224.4 | 1.203/1.215 | 0.018/0.003 | 1.205/1.219 | 0.012/0.001 | none |
| 100p | tt_cold | 139.4 | 139.4 | 93.0 | 118.7 | 118.7 | 72.1 | 96.0 | 96.8 | 230.6 | 1.205/1.218 | 0.012/-0.001 | 1.207/1.222 | 0.008/-0.002 | none |
| 100p | tt_hot | 373.2 | 157.7 | 373.2 | 139.5 | 139.5 | 81.2 | 94.7 | 96.4 | -3.2 | 1.201/1.193 | 0.037/0.020 | 1.205/1.203 | 0.029/0.017 | none |
| 100p | ss_cold | 382.2 | 180.8 | 382.2 | 156.1 | 156.1 | 85.3 | 94.2 | 96.7 | -12.2 | 1.202/1.180 | 0.041/0.023 | 1.205/1.203 | 0.030/0.021 | none |
| 100p | ss_hot | 392.5 | 208.4 | 392.5 | 185.2 | 185.2 | 106.5 | 91.6 | 96.2 | -22.5 | 1.198/1.164 | 0.065/0.036 | 1.204/1.202 | 0.045/0.035 | none |
| 100p | ff_cold | 115.3 | 115.3 | 81.9 | 96.3 | 96.3 | 59.9 | 96.5 | 97.0 | 254.7 | 1.238/1.236 | -0.016/-0.014 | 1.238/1.246 | -0.015/-0.022 | none |
| 100p | ff_hot | 366.1 | 128.0 | 366.1 | 112.8 | 112.8 | 70.1 | 95.8 | 96.5 | 3.9 | 1.226/1.214 | -0.001/0.004 | 1.219/1.233 | 0.005/-0.007 | none |
| 110p | tt | 145.4 | 145.4 | 95.4 | 124.7 | 124.7 | 74.3 | 95.7 | 96.6 | 224.6 | 1.224/1.233 | -0.003/-0.012 | 1.226/1.238 | -0.006/-0.015 | none |
| 110p | tt_cold | 139.4 | 139.4 | 93.4 | 118.8 | 118.8 | 72.4 | 96.1 | 96.8 | 230.6 | 1.227/1.236 | -0.007/-0.014 | 1.228/1.239 | -0.008/-0.017 | none |
| 110p | tt_hot | 157.1 | 157.1 | 105.3 | 138.8 | 138.8 | 82.8 | 95.0 | 96.4 | 212.9 | 1.209/1.216 | 0.012/0.003 | 1.209/1.224 | 0.010/-0.001 | none |
| 110p | ss_cold | 176.5 | 176.5 | 107.2 | 152.3 | 152.3 | 86.1 | 94.7 | 96.7 | 193.5 | 1.202/1.208 | 0.026/0.007 | 1.205/1.210 | 0.015/0.005 | none |
| 110p | ss_hot | 379.0 | 202.7 | 379.0 | 180.0 | 180.0 | 98.9 | 92.3 | 96.2 | -9.0 | 1.199/1.180 | 0.049/0.025 | 1.204/1.203 | 0.033/0.024 | none |
| 110p | ff_cold | 115.6 | 115.6 | 81.9 | 96.9 | 96.9 | 59.9 | 96.6 | 97.0 | 254.4 | 1.245/1.243 | -0.023/-0.021 | 1.247/1.253 | -0.024/-0.029 | none |
| 110p | ff_hot | 128.4 | 128.4 | 97.9 | 113.2 | 113.2 | 70.2 | 95.9 | 96.5 | 241.6 | 1.240/1.229 | -0.016/-0.008 | 1.238/1.248 | -0.012/-0.021 | none |
| 120p | tt | 145.8 | 145.8 | 95.4 | 125.1 | 125.1 | 74.3 | 95.8 | 96.6 | 224.2 | 1.237/1.244 | -0.016/-0.020 | 1.239/1.248 | -0.017/-0.024 | none |
| 120p | tt_cold | 139.9 | 139.9 | 93.4 | 119.4 | 119.4 | 72.4 | 96.2 | 96.8 | 230.1 | 1.239/1.245 | -0.018/-0.022 | 1.240/1.248 | -0.019/-0.025 | none |
| 120p | tt_hot | 157.2 | 157.2 | 106.3 | 138.8 | 138.8 | 83.1 | 95.2 | 96.4 | 212.8 | 1.229/1.232 | -0.006/-0.010 | 1.229/1.241 | -0.006/-0.016 | none |
| 120p | ss_cold | 174.6 | 174.6 | 108.3 | 150.9 | 150.9 | 87.1 | 95.1 | 96.7 | 195.4 | 1.210/1.230 | 0.007/-0.010 | 1.217/1.229 | -0.001/-0.010 | none |
| 120p | ss_hot | 199.5 | 199.5 | 120.9 | 177.1 | 177.1 | 99.7 | 92.9 | 96.2 | 170.5 | 1.200/1.203 | 0.033/0.011 | 1.205/1.206 | 0.021/0.010 | none |
| 120p | ff_cold | 115.5 | 115.5 | 81.9 | 96.8 | 96.8 | 59.9 | 96.6 | 97.0 | 254.5 | 1.248/1.248 | -0.027/-0.024 | 1.252/1.257 | -0.028/-0.032 | none |
| 120p | ff_hot | 128.8 | 128.8 | 97.9 | 114.0 | 114.0 | 70.2 | 96.0 | 96.5 | 241.2 | 1.246/1.237 | -0.023/-0.015 | 1.247/1.255 | -0.022/-0.028 | none |
| 130p | tt | 146.4 | 146.4 | 95.4 | 125.9 | 125.9 | 74.3 | 95.9 | 96.6 | 223.6 | 1.243/1.249 | -0.023/-0.025 | 1.246/1.253 | -0.024/-0.029 | none |
| 130p | tt_cold | 140.5 | 140.5 | 93.4 | 120.2 | 120.2 | 72.4 | 96.2 | 96.8 | 229.5 | 1.244/1.250 | -0.024/-0.026 | 1.247/1.253 | -0.025/-0.030 | none |
| 130p | tt_hot | 157.6 | 157.6 | 106.3 | 139.3 | 139.3 | 83.1 | 95.3 | 96.4 | 212.4 | 1.240/1.241 | -0.017/-0.018 | 1.241/1.250 | -0.017/-0.024 | none |
| 130p | ss_cold | 174.3 | 174.3 | 108.3 | 150.8 | 150.8 | 87.1 | 95.2 | 96.7 | 195.7 | 1.227/1.243 | -0.009/-0.020 | 1.231/1.241 | -0.012/-0.020 | none |
| 130p | ss_hot | 198.1 | 198.1 | 122.7 | 175.9 | 175.9 | 101.6 | 93.3 | 96.2 | 171.9 | 1.202/1.223 | 0.015/-0.003 | 1.210/1.225 | 0.007/-0.004 | none |
| 130p | ff_cold | 115.3 | 115.3 | 81.9 | 96.5 | 96.5 | 59.9 | 96.6 | 97.0 | 254.7 | 1.250/1.250 | -0.028/-0.026 | 1.254/1.258 | -0.031/-0.034 | none |
| 130p | ff_hot | 128.7 | 128.7 | 97.9 | 114.2 | 114.2 | 70.2 | 96.1 | 96.5 | 241.3 | 1.249/1.242 | -0.026/-0.019 | 1.252/1.258 | -0.027/-0.031 | none |
| 140p | tt | 146.8 | 146.8 | 95.4 | 126.5 | 126.5 | 74.3 | 95.9 | 96.6 | 223.2 | 1.247/1.253 | -0.026/-0.027 | 1.250/1.256 | -0.028/-0.031 | none |
| 140p | tt_cold | 140.6 | 140.6 | 93.4 | 120.2 | 120.2 | 72.4 | 96.3 | 96.8 | 229.4 | 1.247/1.253 | -0.027/-0.028 | 1.251/1.256 | -0.029/-0.032 | none |
| 140p | tt_hot | 158.2 | 158.2 | 106.3 | 140.0 | 140.0 | 83.1 | 95.4 | 96.4 | 211.8 | 1.245/1.247 | -0.023/-0.022 | 1.248/1.255 | -0.024/-0.029 | none |
| 140p | ss_cold | 174.6 | 174.6 | 108.3 | 151.4 | 151.4 | 87.1 | 95.3 | 96.7 | 195.4 | 1.237/1.250 | -0.017/-0.026 | 1.240/1.247 | -0.020/-0.025 | none |
| 140p | ss_hot | 197.7 | 197.7 | 123.0 | 175.7 | 175.7 | 101.8 | 93.5 | 96.2 | 172.3 | 1.221/1.236 | -0.001/-0.013 | 1.226/1.239 | -0.006/-0.015 | none |
| 140p | ff_cold | 115.3 | 115.3 | 81.9 | 96.5 | 96.5 | 59.9 | 96.7 | 97.0 | 254.7 | 1.251/1.251 | -0.029/-0.027 | 1.255/1.259 | -0.032/-0.034 | none |
| 140p | ff_hot | 128.3 | 128.3 | 97.9 | 113.7 | 113.7 | 70.2 | 96.1 | 96.5 | 241.7 | 1.251/1.246 | -0.028/-0.022 | 1.255/1.260 | -0.030/-0.033 | none |
| 150p | tt | 146.6 | 146.6 | 95.4 | 126.1 | 126.1 | 74.3 | 96.0 | 96.6 | 223.4 | 1.248/1.255 | -0.028/-0.029 | 1.253/1.258 | -0.030/-0.033 | none |
| 150p | tt_cold | 140.2 | 140.2 | 93.4 | 119.7 | 119.7 | 72.4 | 96.3 | 96.8 | 229.8 | 1.249/1.255 | -0.028/-0.029 | 1.253/1.258 | -0.031/-0.034 | none |
| 150p | tt_hot | 158.6 | 158.6 | 106.3 | 140.9 | 140.9 | 83.1 | 95.4 | 96.4 | 211.4 | 1.248/1.250 | -0.026/-0.025 | 1.252/1.257 | -0.028/-0.032 | none |
| 150p | ss_cold | 175.2 | 175.2 | 108.3 | 152.2 | 152.2 | 87.1 | 95.4 | 96.7 | 194.8 | 1.242/1.254 | -0.022/-0.029 | 1.245/1.251 | -0.024/-0.029 | none |
| 150p | ss_hot | 197.8 | 197.8 | 123.0 | 175.9 | 175.9 | 101.8 | 93.7 | 96.2 | 172.2 | 1.233/1.245 | -0.012/-0.020 | 1.238/1.247 | -0.015/-0.023 | none |
| 150p | ff_cold | 115.3 | 115.3 | 81.9 | 96.5 | 96.5 | 59.9 | 96.7 | 97.0 | 254.7 | 1.251/1.252 | -0.030/-0.027 | 1.256/1.260 | -0.032/-0.035 | none |
| 150p | ff_hot | 128.3 | 128.3 | 97.9 | 113.5 | 113.5 | 70.2 | 96.2 | 96.5 | 241.7 | 1.252/1.248 | -0.029/-0.024 | 1.257/1.262 | -0.031/-0.034 | none |
| 200p | tt | 146.3 | 146.3 | 95.4 | 125.7 | 125.7 | 74.3 | 96.1 | 96.6 | 223.7 | 1.251/1.258 | -0.030/-0.031 | 1.256/1.260 | -0.033/-0.035 | none |
| 200p | tt_cold | 140.2 | 140.2 | 93.4 | 119.7 | 119.7 | 72.4 | 96.4 | 96.8 | 229.8 | 1.251/1.259 | -0.030/-0.032 | 1.256/1.260 | -0.033/-0.036 | none |
| 200p | tt_hot | 157.9 | 157.9 | 106.3 | 139.9 | 139.9 | 83.1 | 95.6 | 96.4 | 212.1 | 1.252/1.256 | -0.030/-0.030 | 1.257/1.262 | -0.033/-0.035 | none |
| 200p | ss_cold | 175.9 | 175.9 | 108.3 | 152.7 | 152.7 | 87.1 | 95.6 | 96.7 | 194.1 | 1.249/1.261 | -0.030/-0.034 | 1.254/1.259 | -0.033/-0.036 | none |
| 200p | ss_hot | 199.7 | 199.7 | 123.0 | 178.2 | 178.2 | 101.8 | 94.0 | 96.2 | 170.3 | 1.250/1.258 | -0.028/-0.031 | 1.254/1.260 | -0.031/-0.034 | none |
| 200p | ff_cold | 115.3 | 115.3 | 81.9 | 96.5 | 96.5 | 59.9 | 96.8 | 97.0 | 254.7 | 1.251/1.256 | -0.030/-0.029 | 1.256/1.260 | -0.033/-0.035 | none |
| 200p | ff_hot | 128.3 | 128.3 | 97.9 | 113.5 | 113.5 | 70.2 | 96.2 | 96.5 | 241.7 | 1.253/1.256 | -0.030/-0.029 | 1.259/1.263 | -0.033/-0.036 | none |
| 470p | tt | 146.3 | 146.3 | 95.4 | 125.7 | 125.7 | 74.3 | 96.0 | 96.5 | 223.7 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | tt_cold | 140.2 | 140.2 | 93.4 | 119.7 | 119.7 | 72.4 | 96.4 | 96.7 | 229.8 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | tt_hot | 157.9 | 157.9 | 106.3 | 139.9 | 139.9 | 83.1 | 95.4 | 96.2 | 212.1 | 1.211/1.211 | -0.011/-0.011 | 1.213/1.211 | -0.013/-0.011 | none |
| 470p | ss_cold | 175.9 | 175.9 | 108.3 | 152.7 | 152.7 | 87.1 | 95.3 | 96.6 | 194.1 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | ss_hot | 199.1 | 199.1 | 123.0 | 177.5 | 177.5 | 101.8 | 93.6 | 96.1 | 170.9 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | ff_cold | 115.3 | 115.3 | 81.9 | 96.5 | 96.5 | 59.9 | 96.8 | 96.9 | 254.7 | 1.212/1.211 | -0.012/-0.011 | 1.213/1.212 | -0.013/-0.012 | none |
| 470p | ff_hot | 128.3 | 128.3 | 97.9 | 113.5 | 113.5 | 70.2 | 96.1 | 96.3 | 241.7 | 1.212/1.211 | -0.012/-0.011 | 1.213/1.212 | -0.013/-0.012 | none |

## Every run at the crossings

| pulse | corner | delay_ps | delay0_ps | delay1_ps | delay6t_ps | delay6t0_ps | delay6t1_ps | written_pct | written6t_pct | restore_slack_ps | 8T swing 0/1 (V) | 8T at driver off 0/1 (V) | 6T swing 0/1 (V) | 6T at driver off 0/1 (V) | failures |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 30p | sf_cold | - | - | - | - | - | - | - | - | - | 0.409/0.929 | 0.842/0.686 | 0.511/1.203 | 0.789/0.689 | 6T write 0: as the accesses close: Q 1.163 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.103 V and QB 0.022 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | sf_hot | - | 382.0 | - | - | - | - | - | - | - | 0.810/0.541 | 0.864/0.751 | 0.480/1.203 | 0.814/0.716 | 6T write 0: as the accesses close: Q 1.155 V and QB -0.026 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.022 V and QB 1.160 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | fs_cold | - | - | - | - | - | - | - | - | - | 0.642/0.669 | 0.714/0.569 | 0.615/1.203 | 0.646/0.526 | 6T write 0: as the accesses close: Q 1.155 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.104 V and QB 0.849 V at 770.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.021 V and QB 1.158 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | fs_hot | - | 308.3 | - | - | - | - | - | - | - | 1.143/0.629 | 0.748/0.610 | 0.562/1.203 | 0.684/0.567 | 6T write 0: as the accesses close: Q 1.142 V and QB -0.026 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.023 V and QB 1.148 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | ss_cold_low | - | - | - | - | - | - | - | - | - | 0.216/0.562 | 0.903/0.807 | 0.294/1.080 | 0.875/0.812 | 6T write 0: as the accesses close: Q 1.039 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.021 V and QB 0.014 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | ss_cold_high | - | - | - | - | - | - | - | - | - | 0.510/1.123 | 0.866/0.678 | 0.620/1.324 | 0.800/0.679 | 6T write 0: as the accesses close: Q 1.278 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.320 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.097 V and QB 0.036 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.320 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 30p | ff_hot_low | - | 294.8 | - | - | - | - | - | - | - | 0.995/0.520 | 0.713/0.598 | 0.475/1.082 | 0.661/0.562 | 6T write 0: as the accesses close: Q 1.032 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.021 V and QB 1.036 V at 2270.0 ps, so the cell does not hold 1 |
| 30p | ff_hot_high | - | 165.5 | - | - | - | - | - | - | - | 1.318/0.864 | 0.656/0.478 | 0.784/1.324 | 0.569/0.416 | 6T write 0: as the accesses close: Q 1.263 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.320 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.025 V and QB 1.268 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | sf_cold | - | - | - | - | - | - | - | - | - | 0.638/1.099 | 0.590/0.353 | 0.726/1.203 | 0.506/0.330 | 6T write 0: as the accesses close: Q 1.157 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.079 V and QB 0.025 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 40p | sf_hot | - | 357.2 | - | - | - | - | - | - | - | 1.010/0.746 | 0.643/0.485 | 0.668/1.203 | 0.565/0.398 | 6T write 0: as the accesses close: Q 1.144 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.020 V and QB 1.148 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | fs_cold | - | 344.1 | - | - | - | - | - | - | - | 1.158/0.942 | 0.428/0.261 | 0.875/1.203 | 0.338/0.151 | 6T write 0: as the accesses close: Q 1.149 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.013 V and QB 1.145 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | fs_hot | - | 259.4 | - | - | - | - | - | - | - | 1.183/0.878 | 0.497/0.334 | 0.809/1.203 | 0.412/0.230 | 6T write 0: as the accesses close: Q 1.130 V and QB -0.025 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.018 V and QB 1.134 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | ss_cold_low | - | - | - | - | - | - | - | - | - | 0.378/0.748 | 0.740/0.577 | 0.477/1.082 | 0.690/0.572 | 6T write 0: as the accesses close: Q 1.039 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.020 V and QB 0.013 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 40p | ss_cold_high | - | - | - | - | - | - | - | - | - | 0.775/1.262 | 0.573/0.298 | 0.874/1.324 | 0.474/0.264 | 6T write 0: as the accesses close: Q 1.269 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.320 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.654 V and QB 0.439 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.320 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 40p | ff_hot_low | - | 257.1 | - | - | - | - | - | - | - | 1.047/0.747 | 0.497/0.352 | 0.682/1.083 | 0.423/0.266 | 6T write 0: as the accesses close: Q 1.023 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.019 V and QB 1.028 V at 2270.0 ps, so the cell does not hold 1 |
| 40p | ff_hot_high | - | 135.8 | - | 193.4 | 193.4 | 121.5 | - | 96.0 | - | 1.320/1.101 | 0.375/0.221 | 1.323/1.323 | 0.287/0.214 | 8T write 1: as the accesses close: Q -0.014 V and QB 1.243 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | sf_cold | - | 387.8 | - | - | - | - | - | - | - | 1.036/1.003 | 0.367/0.198 | 0.936/1.203 | 0.273/0.075 | 6T write 0: as the accesses close: Q 1.154 V and QB -0.021 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.019 V and QB 1.156 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | sf_hot | - | 291.9 | - | - | - | - | - | - | - | 1.152/0.934 | 0.443/0.274 | 0.865/1.203 | 0.352/0.150 | 6T write 0: as the accesses close: Q 1.137 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q -0.017 V and QB 1.142 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | fs_cold | 414.9 | 207.7 | 414.9 | 171.1 | 171.1 | 126.4 | 92.4 | 96.7 | -44.9 | 1.201/1.103 | 0.223/0.113 | 1.205/1.203 | 0.153/0.109 | none |
| 50p | fs_hot | 428.8 | 208.8 | 428.8 | 210.5 | 210.5 | 147.2 | 86.2 | 96.1 | -58.8 | 1.195/1.034 | 0.302/0.167 | 1.201/1.202 | 0.222/0.161 | none |
| 50p | ss_cold_low | - | - | - | - | - | - | - | - | - | 0.534/0.893 | 0.583/0.376 | 0.631/1.083 | 0.512/0.349 | 6T write 0: as the accesses close: Q 1.034 V and QB -0.024 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 1.019 V and QB 0.013 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 50p | ss_cold_high | 427.4 | 288.3 | 427.4 | 298.2 | 298.2 | 174.7 | 89.0 | 96.8 | -57.4 | 1.313/1.163 | 0.326/0.157 | 1.314/1.323 | 0.227/0.149 | none |
| 50p | ff_hot_low | - | 208.7 | - | - | - | - | - | - | - | 1.069/0.895 | 0.320/0.188 | 0.841/1.083 | 0.245/0.080 | 6T write 0: as the accesses close: Q 1.015 V and QB -0.022 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q 0.006 V and QB 0.991 V at 2270.0 ps, so the cell does not hold 1 |
| 50p | ff_hot_high | 420.8 | 119.9 | 420.8 | 110.1 | 110.1 | 79.9 | 93.3 | 96.6 | -50.8 | 1.321/1.202 | 0.207/0.118 | 1.326/1.324 | 0.150/0.116 | none |
| 60p | sf_cold | 431.7 | 212.5 | 431.7 | 215.4 | 215.4 | 159.1 | 90.7 | 96.9 | -61.7 | 1.199/1.111 | 0.202/0.091 | 1.203/1.203 | 0.129/0.087 | none |
| 60p | sf_hot | - | 223.2 | - | - | - | - | - | - | - | 1.188/1.058 | 0.282/0.143 | 1.004/1.213 | 0.198/0.025 | 6T write 0: as the accesses close: Q 1.116 V and QB -0.010 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.200 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q 0.286 V and QB 0.719 V at 2270.0 ps, so the cell does not hold 1 |
| 60p | fs_cold | 398.6 | 161.4 | 398.6 | 133.3 | 133.3 | 91.6 | 94.4 | 96.7 | -28.6 | 1.202/1.144 | 0.118/0.068 | 1.205/1.203 | 0.082/0.066 | none |
| 60p | fs_hot | 407.5 | 179.1 | 407.5 | 159.6 | 159.6 | 106.9 | 91.9 | 96.3 | -37.5 | 1.199/1.105 | 0.178/0.095 | 1.204/1.203 | 0.123/0.092 | none |
| 60p | ss_cold_low | - | - | - | - | - | - | - | - | - | 0.670/0.991 | 0.433/0.206 | 0.758/1.083 | 0.347/0.157 | 6T write 0: as the accesses close: Q 1.023 V and QB -0.023 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.964 V and QB 0.021 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 60p | ss_cold_high | 407.2 | 183.5 | 407.2 | 152.5 | 152.5 | 115.3 | 94.0 | 96.9 | -37.2 | 1.322/1.249 | 0.163/0.074 | 1.326/1.324 | 0.101/0.072 | none |
| 60p | ff_hot_low | 435.3 | 177.2 | 435.3 | 175.5 | 175.5 | 135.2 | 89.0 | 96.3 | -65.3 | 1.075/0.974 | 0.197/0.107 | 1.081/1.082 | 0.140/0.103 | none |
| 60p | ff_hot_high | 400.6 | 114.1 | 400.6 | 100.7 | 100.7 | 65.0 | 95.2 | 96.7 | -30.6 | 1.321/1.241 | 0.125/0.080 | 1.326/1.324 | 0.094/0.078 | none |
| 70p | sf_cold | 418.8 | 167.8 | 418.8 | 151.9 | 151.9 | 124.3 | 93.9 | 96.9 | -48.8 | 1.201/1.146 | 0.109/0.057 | 1.205/1.203 | 0.071/0.055 | none |
| 70p | sf_hot | 425.7 | 188.5 | 425.7 | 180.4 | 180.4 | 141.9 | 91.3 | 96.4 | -55.7 | 1.196/1.118 | 0.172/0.082 | 1.202/1.202 | 0.112/0.080 | none |
| 70p | fs_cold | 385.0 | 146.4 | 385.0 | 121.5 | 121.5 | 62.9 | 95.2 | 96.7 | -15.0 | 1.202/1.165 | 0.075/0.047 | 1.205/1.203 | 0.055/0.045 | none |
| 70p | fs_hot | 391.7 | 165.5 | 391.7 | 145.5 | 145.5 | 84.4 | 93.3 | 96.3 | -21.7 | 1.200/1.136 | 0.112/0.064 | 1.205/1.203 | 0.079/0.063 | none |
| 70p | ss_cold_low | - | - | - | - | - | - | - | - | - | 0.798/1.045 | 0.298/0.088 | 0.883/1.083 | 0.209/0.035 | 6T write 0: as the accesses close: Q 1.011 V and QB -0.019 V at 770.0 ps, so the cell does not hold 0; 6T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0; 8T write 0: as the accesses close: Q 0.614 V and QB 0.282 V at 770.0 ps, so the cell does not hold 0; 8T write 1: before the write: Q 1.080 V and QB 0.000 V at 1700.0 ps, so the cell does not hold 0 |
| 70p | ss_cold_high | 397.0 | 156.7 | 397.0 | 132.4 | 132.4 | 90.6 | 95.0 | 96.9 | -27.0 | 1.323/1.272 | 0.088/0.051 | 1.326/1.324 | 0.060/0.050 | none |
| 70p | ff_hot_low | 420.4 | 162.1 | 420.4 | 150.2 | 150.2 | 111.0 | 92.7 | 96.3 | -50.4 | 1.078/1.009 | 0.126/0.071 | 1.083/1.082 | 0.089/0.070 | none |
| 70p | ff_hot_high | 387.6 | 112.2 | 387.6 | 97.9 | 97.9 | 58.5 | 95.7 | 96.7 | -17.6 | 1.322/1.268 | 0.074/0.054 | 1.326/1.324 | 0.064/0.051 | none |
| 80p | sf_cold | 410.5 | 153.9 | 410.5 | 137.8 | 137.8 | 107.1 | 94.8 | 96.9 | -40.5 | 1.202/1.158 | 0.069/0.045 | 1.205/1.203 | 0.051/0.044 | none |
| 80p | sf_hot | 418.5 | 173.3 | 418.5 | 160.5 | 160.5 | 122.4 | 93.0 | 96.5 | -48.5 | 1.198/1.143 | 0.108/0.058 | 1.204/1.202 | 0.072/0.057 | none |
| 80p | fs_cold | 140.4 | 140.4 | 80.6 | 116.5 | 116.5 | 60.1 | 95.7 | 96.7 | 229.6 | 1.202/1.192 | 0.049/0.021 | 1.206/1.203 | 0.032/0.020 | none |
| 80p | fs_hot | 376.1 | 159.2 | 376.1 | 139.3 | 139.3 | 71.8 | 94.0 | 96.3 | -6.1 | 1.200/1.160 | 0.076/0.043 | 1.205/1.203 | 0.055/0.042 | none |
| 80p | ss_cold_low | - | - | - | 460.8 | 460.8 | 306.4 | - | 89.0 | - | 0.898/1.007 | 0.189/0.074 | 0.966/1.054 | 0.115/0.069 | 8T write 0: as the accesses close: Q 0.068 V and QB 0.821 V at 770.0 ps, so the cell does not hold 0; 8T write 1: as the accesses close: Q 0.676 V and QB 0.172 V at 2270.0 ps, so the cell does not hold 1 |
| 80p | ss_cold_high | 386.4 | 147.4 | 386.4 | 124.6 | 124.6 | 68.5 | 95.6 | 96.9 | -16.4 | 1.323/1.285 | 0.058/0.037 | 1.326/1.324 | 0.044/0.036 | none |
| 80p | ff_hot_low | 407.6 | 155.4 | 407.6 | 141.7 | 141.7 | 96.2 | 93.8 | 96.3 | -37.6 | 1.079/1.026 | 0.087/0.054 | 1.084/1.082 | 0.064/0.053 | none |
| 80p | ff_hot_high | 376.3 | 111.8 | 376.3 | 97.0 | 97.0 | 58.4 | 96.0 | 96.7 | -6.3 | 1.323/1.306 | 0.026/0.027 | 1.326/1.329 | 0.033/0.018 | none |
| 90p | sf_cold | 403.5 | 148.5 | 403.5 | 131.7 | 131.7 | 88.8 | 95.3 | 96.9 | -33.5 | 1.202/1.165 | 0.049/0.036 | 1.205/1.203 | 0.041/0.035 | none |
| 90p | sf_hot | 408.9 | 166.5 | 408.9 | 152.8 | 152.8 | 108.9 | 93.8 | 96.5 | -38.9 | 1.199/1.154 | 0.075/0.046 | 1.204/1.203 | 0.054/0.045 | none |
| 90p | fs_cold | 138.0 | 138.0 | 81.8 | 114.8 | 114.8 | 61.4 | 96.0 | 96.7 | 232.0 | 1.203/1.225 | 0.018/-0.003 | 1.211/1.225 | 0.007/-0.004 | none |
| 90p | fs_hot | 156.3 | 156.3 | 92.5 | 136.3 | 136.3 | 71.0 | 94.5 | 96.3 | 213.7 | 1.201/1.195 | 0.046/0.021 | 1.205/1.203 | 0.032/0.020 | none |
| 90p | ss_cold_low | - | 350.8 | - | 300.4 | 300.4 | 236.3 | - | 96.1 | - | 1.026/1.036 | 0.114/0.044 | 1.063/1.076 | 0.065/0.042 | 8T write 1: as the accesses close: Q 0.819 V and QB 0.030 V at 2270.0 ps, so the cell does not hold 1 |
| 90p | ss_cold_high | 143.5 | 143.5 | 88.6 | 121.0 | 121.0 | 67.7 | 96.0 | 96.9 | 226.5 | 1.323/1.319 | 0.036/0.015 | 1.326/1.324 | 0.025/0.013 | none |
| 90p | ff_hot_low | 396.6 | 152.3 | 396.6 | 137.9 | 137.9 | 85.9 | 94.4 | 96.3 | -26.6 | 1.080/1.042 | 0.061/0.040 | 1.084/1.083 | 0.048/0.038 | none |
| 90p | ff_hot_high | 364.4 | 112.1 | 364.4 | 97.2 | 97.2 | 59.3 | 96.1 | 96.7 | 5.6 | 1.353/1.334 | -0.005/0.005 | 1.346/1.359 | 0.002/-0.010 | none |
| 100p | sf_cold | 396.4 | 146.2 | 396.4 | 128.8 | 128.8 | 83.4 | 95.7 | 96.9 | -26.4 | 1.202/1.181 | 0.031/0.022 | 1.205/1.203 | 0.029/0.020 | none |
| 100p | sf_hot | 400.4 | 163.4 | 400.4 | 149.0 | 149.0 | 98.0 | 94.4 | 96.5 | -30.4 | 1.200/1.164 | 0.054/0.036 | 1.205/1.203 | 0.043/0.035 | none |
| 100p | fs_cold | 137.6 | 137.6 | 81.9 | 114.7 | 114.7 | 61.6 | 96.1 | 96.7 | 232.4 | 1.226/1.244 | -0.005/-0.018 | 1.232/1.242 | -0.011/-0.018 | none |
| 100p | fs_hot | 155.2 | 155.2 | 94.2 | 135.2 | 135.2 | 72.5 | 94.8 | 96.3 | 214.8 | 1.205/1.221 | 0.017/0.001 | 1.211/1.226 | 0.010/-0.002 | none |
| 100p | ss_cold_low | 428.5 | 298.5 | 428.5 | 256.4 | 256.4 | 199.7 | 82.5 | 96.3 | -58.5 | 1.065/1.048 | 0.071/0.032 | 1.077/1.080 | 0.042/0.032 | none |
| 100p | ss_cold_high | 142.1 | 142.1 | 89.7 | 119.9 | 119.9 | 68.8 | 96.2 | 96.9 | 227.9 | 1.331/1.350 | 0.008/-0.008 | 1.336/1.350 | 0.002/-0.009 | none |
| 100p | ff_hot_low | 386.2 | 151.1 | 386.2 | 136.1 | 136.1 | 84.2 | 94.8 | 96.3 | -16.2 | 1.080/1.065 | 0.037/0.024 | 1.084/1.083 | 0.033/0.022 | none |
| 100p | ff_hot_high | 112.6 | 112.6 | 87.7 | 97.7 | 97.7 | 59.3 | 96.2 | 96.7 | 257.4 | 1.366/1.350 | -0.020/-0.008 | 1.365/1.374 | -0.017/-0.024 | none |
| 110p | sf_cold | 389.1 | 145.5 | 389.1 | 127.8 | 127.8 | 84.7 | 95.9 | 96.9 | -19.1 | 1.207/1.207 | 0.010/0.006 | 1.205/1.214 | 0.013/0.002 | none |
| 110p | sf_hot | 392.2 | 162.1 | 392.2 | 147.2 | 147.2 | 95.4 | 94.8 | 96.5 | -22.2 | 1.200/1.182 | 0.035/0.024 | 1.205/1.203 | 0.031/0.022 | none |
| 110p | fs_cold | 137.9 | 137.9 | 81.9 | 115.3 | 115.3 | 61.6 | 96.2 | 96.7 | 232.1 | 1.239/1.253 | -0.018/-0.026 | 1.243/1.249 | -0.021/-0.026 | none |
| 110p | fs_hot | 155.1 | 155.1 | 94.8 | 135.2 | 135.2 | 72.8 | 95.0 | 96.3 | 214.9 | 1.228/1.237 | -0.004/-0.012 | 1.232/1.243 | -0.008/-0.017 | none |
| 110p | ss_cold_low | 417.3 | 269.0 | 417.3 | 234.3 | 234.3 | 169.6 | 86.0 | 96.3 | -47.3 | 1.073/1.054 | 0.049/0.026 | 1.081/1.081 | 0.032/0.026 | none |
| 110p | ss_cold_high | 142.1 | 142.1 | 89.7 | 120.1 | 120.1 | 68.8 | 96.3 | 96.9 | 227.9 | 1.353/1.366 | -0.012/-0.021 | 1.356/1.365 | -0.014/-0.022 | none |
| 110p | ff_hot_low | 375.2 | 150.8 | 375.2 | 135.5 | 135.5 | 85.6 | 95.1 | 96.3 | -5.2 | 1.088/1.086 | 0.013/0.010 | 1.085/1.098 | 0.015/0.004 | none |
| 110p | ff_hot_high | 112.7 | 112.7 | 87.7 | 98.3 | 98.3 | 59.3 | 96.3 | 96.7 | 257.3 | 1.372/1.360 | -0.026/-0.016 | 1.373/1.380 | -0.026/-0.031 | none |
| 120p | sf_cold | 381.0 | 145.6 | 381.0 | 127.8 | 127.8 | 85.5 | 96.1 | 96.9 | -11.0 | 1.227/1.224 | -0.008/-0.008 | 1.221/1.234 | -0.003/-0.013 | none |
| 120p | sf_hot | 383.9 | 161.7 | 383.9 | 146.5 | 146.5 | 96.6 | 95.0 | 96.5 | -13.9 | 1.206/1.203 | 0.013/0.010 | 1.205/1.214 | 0.017/0.005 | none |
| 120p | fs_cold | 138.5 | 138.5 | 81.9 | 116.1 | 116.1 | 61.6 | 96.2 | 96.7 | 231.5 | 1.244/1.257 | -0.023/-0.029 | 1.248/1.253 | -0.026/-0.030 | none |
| 120p | fs_hot | 155.4 | 155.4 | 94.8 | 135.6 | 135.6 | 72.8 | 95.1 | 96.3 | 214.6 | 1.240/1.247 | -0.017/-0.021 | 1.243/1.251 | -0.019/-0.025 | none |
| 120p | ss_cold_low | 401.5 | 250.4 | 401.5 | 221.1 | 221.1 | 117.7 | 88.2 | 96.3 | -31.5 | 1.077/1.059 | 0.037/0.021 | 1.082/1.082 | 0.026/0.020 | none |
| 120p | ss_cold_high | 142.5 | 142.5 | 89.7 | 120.7 | 120.7 | 68.8 | 96.3 | 96.9 | 227.5 | 1.363/1.374 | -0.021/-0.027 | 1.365/1.372 | -0.023/-0.028 | none |
| 120p | ff_hot_low | 151.0 | 151.0 | 113.0 | 135.7 | 135.7 | 86.4 | 95.3 | 96.3 | 219.0 | 1.106/1.101 | -0.005/-0.002 | 1.102/1.115 | -0.001/-0.011 | none |
| 120p | ff_hot_high | 112.3 | 112.3 | 87.7 | 98.1 | 98.1 | 59.3 | 96.4 | 96.7 | 257.7 | 1.374/1.366 | -0.029/-0.020 | 1.378/1.383 | -0.031/-0.034 | none |
| 130p | sf_cold | 146.1 | 146.1 | 107.9 | 128.3 | 128.3 | 85.5 | 96.2 | 96.9 | 223.9 | 1.238/1.235 | -0.018/-0.016 | 1.236/1.246 | -0.016/-0.023 | none |
| 130p | sf_hot | 374.2 | 161.9 | 374.2 | 146.5 | 146.5 | 97.7 | 95.2 | 96.5 | -4.2 | 1.226/1.219 | -0.004/-0.002 | 1.220/1.234 | 0.001/-0.010 | none |
| 130p | fs_cold | 139.1 | 139.1 | 81.9 | 116.7 | 116.7 | 61.6 | 96.2 | 96.7 | 230.9 | 1.247/1.260 | -0.026/-0.031 | 1.251/1.256 | -0.028/-0.032 | none |
| 130p | fs_hot | 155.9 | 155.9 | 94.8 | 136.2 | 136.2 | 72.8 | 95.2 | 96.3 | 214.1 | 1.245/1.253 | -0.023/-0.026 | 1.249/1.255 | -0.025/-0.029 | none |
| 130p | ss_cold_low | 240.7 | 240.7 | 137.8 | 212.7 | 212.7 | 115.9 | 89.6 | 96.3 | 129.3 | 1.078/1.072 | 0.030/0.014 | 1.083/1.082 | 0.020/0.012 | none |
| 130p | ss_cold_high | 143.1 | 143.1 | 89.7 | 121.5 | 121.5 | 68.8 | 96.4 | 96.9 | 226.9 | 1.367/1.378 | -0.026/-0.030 | 1.370/1.376 | -0.028/-0.032 | none |
| 130p | ff_hot_low | 151.5 | 151.5 | 113.5 | 136.2 | 136.2 | 86.4 | 95.4 | 96.3 | 218.5 | 1.117/1.110 | -0.015/-0.011 | 1.116/1.125 | -0.013/-0.021 | none |
| 130p | ff_hot_high | 112.3 | 112.3 | 87.7 | 97.7 | 97.7 | 59.3 | 96.4 | 96.7 | 257.7 | 1.376/1.370 | -0.031/-0.024 | 1.380/1.385 | -0.033/-0.036 | none |
| 140p | sf_cold | 146.5 | 146.5 | 107.9 | 129.0 | 129.0 | 85.5 | 96.3 | 96.9 | 223.5 | 1.244/1.241 | -0.024/-0.021 | 1.245/1.252 | -0.024/-0.029 | none |
| 140p | sf_hot | 162.3 | 162.3 | 123.7 | 146.9 | 146.9 | 97.7 | 95.4 | 96.5 | 207.7 | 1.238/1.230 | -0.016/-0.011 | 1.235/1.246 | -0.012/-0.021 | none |
| 140p | fs_cold | 139.1 | 139.1 | 81.9 | 116.5 | 116.5 | 61.6 | 96.3 | 96.7 | 230.9 | 1.248/1.261 | -0.028/-0.032 | 1.253/1.257 | -0.030/-0.033 | none |
| 140p | fs_hot | 156.5 | 156.5 | 94.8 | 137.1 | 137.1 | 72.8 | 95.2 | 96.3 | 213.5 | 1.248/1.256 | -0.026/-0.028 | 1.252/1.258 | -0.028/-0.032 | none |
| 140p | ss_cold_low | 234.7 | 234.7 | 139.0 | 207.5 | 207.5 | 117.4 | 90.6 | 96.4 | 135.3 | 1.080/1.089 | 0.021/0.004 | 1.084/1.092 | 0.011/0.002 | none |
| 140p | ss_cold_high | 143.4 | 143.4 | 89.7 | 121.6 | 121.6 | 68.8 | 96.4 | 96.9 | 226.6 | 1.369/1.381 | -0.028/-0.032 | 1.373/1.378 | -0.031/-0.034 | none |
| 140p | ff_hot_low | 152.1 | 152.1 | 113.5 | 137.0 | 137.0 | 86.4 | 95.5 | 96.3 | 217.9 | 1.122/1.117 | -0.021/-0.016 | 1.123/1.131 | -0.020/-0.026 | none |
| 140p | ff_hot_high | 112.3 | 112.3 | 87.7 | 97.7 | 97.7 | 59.3 | 96.4 | 96.7 | 257.7 | 1.376/1.373 | -0.031/-0.026 | 1.381/1.386 | -0.034/-0.037 | none |
| 150p | sf_cold | 146.4 | 146.4 | 107.9 | 129.0 | 129.0 | 85.5 | 96.3 | 96.9 | 223.6 | 1.247/1.245 | -0.027/-0.023 | 1.250/1.256 | -0.028/-0.032 | none |
| 150p | sf_hot | 162.9 | 162.9 | 123.7 | 147.6 | 147.6 | 97.7 | 95.5 | 96.5 | 207.1 | 1.244/1.237 | -0.022/-0.016 | 1.245/1.253 | -0.021/-0.027 | none |
| 150p | fs_cold | 138.7 | 138.7 | 81.9 | 116.1 | 116.1 | 61.6 | 96.3 | 96.7 | 231.3 | 1.249/1.262 | -0.029/-0.033 | 1.254/1.258 | -0.031/-0.034 | none |
| 150p | fs_hot | 156.8 | 156.8 | 94.8 | 137.7 | 137.7 | 72.8 | 95.2 | 96.3 | 213.2 | 1.250/1.257 | -0.027/-0.030 | 1.254/1.259 | -0.030/-0.033 | none |
| 150p | ss_cold_low | 231.1 | 231.1 | 140.7 | 204.7 | 204.7 | 119.0 | 91.3 | 96.4 | 138.9 | 1.083/1.105 | 0.010/-0.007 | 1.093/1.105 | 0.001/-0.008 | none |
| 150p | ss_cold_high | 143.1 | 143.1 | 89.7 | 121.1 | 121.1 | 68.8 | 96.4 | 96.9 | 226.9 | 1.371/1.382 | -0.030/-0.033 | 1.375/1.380 | -0.032/-0.035 | none |
| 150p | ff_hot_low | 152.1 | 152.1 | 113.5 | 137.5 | 137.5 | 86.4 | 95.6 | 96.3 | 217.9 | 1.125/1.121 | -0.024/-0.019 | 1.128/1.134 | -0.025/-0.029 | none |
| 150p | ff_hot_high | 112.3 | 112.3 | 87.7 | 97.7 | 97.7 | 59.3 | 96.4 | 96.7 | 257.7 | 1.377/1.376 | -0.032/-0.027 | 1.382/1.387 | -0.035/-0.037 | none |
| 200p | sf_cold | 146.2 | 146.2 | 107.9 | 128.6 | 128.6 | 85.5 | 96.5 | 96.9 | 223.8 | 1.250/1.252 | -0.030/-0.028 | 1.255/1.260 | -0.033/-0.036 | none |
| 200p | sf_hot | 162.4 | 162.4 | 123.7 | 147.4 | 147.4 | 97.7 | 95.8 | 96.5 | 207.6 | 1.252/1.249 | -0.030/-0.025 | 1.257/1.261 | -0.032/-0.035 | none |
| 200p | fs_cold | 138.7 | 138.7 | 81.9 | 116.1 | 116.1 | 61.6 | 96.3 | 96.7 | 231.3 | 1.251/1.264 | -0.030/-0.034 | 1.256/1.260 | -0.033/-0.035 | none |
| 200p | fs_hot | 156.1 | 156.1 | 94.8 | 136.5 | 136.5 | 72.8 | 95.4 | 96.3 | 213.9 | 1.253/1.262 | -0.030/-0.033 | 1.258/1.262 | -0.033/-0.035 | none |
| 200p | ss_cold_low | 231.2 | 231.2 | 140.7 | 206.4 | 206.4 | 119.0 | 92.4 | 96.4 | 138.8 | 1.120/1.133 | -0.022/-0.029 | 1.123/1.129 | -0.024/-0.028 | none |
| 200p | ss_cold_high | 143.0 | 143.0 | 89.7 | 121.1 | 121.1 | 68.8 | 96.5 | 96.9 | 227.0 | 1.373/1.385 | -0.031/-0.035 | 1.378/1.382 | -0.034/-0.037 | none |
| 200p | ff_hot_low | 151.5 | 151.5 | 113.5 | 136.6 | 136.6 | 86.4 | 95.8 | 96.3 | 218.5 | 1.129/1.129 | -0.028/-0.025 | 1.134/1.139 | -0.031/-0.033 | none |
| 200p | ff_hot_high | 112.3 | 112.3 | 87.7 | 97.7 | 97.7 | 59.3 | 96.4 | 96.7 | 257.7 | 1.377/1.382 | -0.032/-0.031 | 1.383/1.387 | -0.035/-0.038 | none |
| 470p | sf_cold | 146.2 | 146.2 | 107.9 | 128.6 | 128.6 | 85.5 | 96.6 | 96.8 | 223.8 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | sf_hot | 162.4 | 162.4 | 123.7 | 147.4 | 147.4 | 97.7 | 95.8 | 96.3 | 207.6 | 1.211/1.211 | -0.011/-0.011 | 1.212/1.211 | -0.012/-0.011 | none |
| 470p | fs_cold | 138.7 | 138.7 | 81.9 | 116.1 | 116.1 | 61.6 | 96.1 | 96.6 | 231.3 | 1.211/1.211 | -0.011/-0.011 | 1.213/1.211 | -0.013/-0.011 | none |
| 470p | fs_hot | 156.1 | 156.1 | 94.8 | 136.5 | 136.5 | 72.8 | 95.0 | 96.1 | 213.9 | 1.211/1.211 | -0.011/-0.011 | 1.213/1.211 | -0.013/-0.011 | none |
| 470p | ss_cold_low | 232.5 | 232.5 | 140.7 | 207.3 | 207.3 | 119.0 | 91.7 | 96.3 | 137.5 | 1.090/1.090 | -0.010/-0.010 | 1.091/1.090 | -0.011/-0.010 | none |
| 470p | ss_cold_high | 143.0 | 143.0 | 89.7 | 121.1 | 121.1 | 68.8 | 96.4 | 96.8 | 227.0 | 1.332/1.332 | -0.012/-0.012 | 1.333/1.332 | -0.013/-0.012 | none |
| 470p | ff_hot_low | 151.5 | 151.5 | 113.5 | 136.6 | 136.6 | 86.4 | 95.7 | 96.1 | 218.5 | 1.090/1.090 | -0.010/-0.010 | 1.092/1.091 | -0.012/-0.011 | none |
| 470p | ff_hot_high | 112.3 | 112.3 | 87.7 | 97.7 | 97.7 | 59.3 | 96.3 | 96.5 | 257.7 | 1.333/1.333 | -0.013/-0.013 | 1.334/1.333 | -0.014/-0.013 | none |

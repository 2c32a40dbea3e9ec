# Write swing

Each column of the write bench (`benches/write.sp`) pulls its driven bitline low through an NMOS
write driver (sg13_lv_nmos, W/L 1.0/0.13 um) that turns on with the cut, as W falls. The deck
parameter `pulse` is how long the driver's gate stays on. Its default, `lead + access - drive`
(470 ps), keeps the driver on until the accesses close, which is full swing. A shorter pulse leaves
the bitline floating for the rest of the access, and in the block the pulse would come from the
block's own delay chain. The 8T and the 6T beside it take the same pulse in one run, and every other
edge is the write timing chosen in the study "Write timing".

The swing of a write is vdd less the least voltage of its driven bitline (BL writing 0, BLB writing
1), from W's 50 % fall to the accesses' fall through 90 % of vdd, read from each run's `write.dat`.
The window ends before the falling access edge, which couples the floating bitline below ground.
Each table gives the lesser swing of the two writes. A swing above vdd is real, because the driver's
falling gate couples the floating bitline below ground by up to 50 mV.

All runs use the write bench under the write timing study's configuration
(`studies/write_timing/write.toml`, bench `write_timing`), which adds eight crossings to the seven
locked corners. `make -C studies/write_swing` runs the tests of `swing.py`, repeats every run below
into `build/studies/write_swing/` and rewrites `results.md`, which holds every figure of every run.

## Rule

The design review (DR-12) sets the write swing as the smallest swing at which the block's own write
meets the write_delay row with 20 % margin. The row's limit is 300 ps, so the aim is 240 ps.
`write.delay_ps` must be at most 240 ps at each of the seven locked corners and in 30 fixed-seed
mismatch samples at tt, 27 C, and every write must complete (the bench refuses a write whose nodes
are not within 20 % of their rails as the accesses close). The 6T is held to the same 240 ps on its
own `delay6t_ps`. Here the swing is set by the pulse. The chosen pulse is the shortest of the grid
that meets the rule at every corner, where every longer pulse of the grid meets it too, and then in
every sample.

## Results at the locked corners

Delays are the worse write of each cell, with the corner where it occurs.

| pulse | 8T worst delay | 8T least swing | 8T missed at | 6T worst delay | 6T least swing | 6T missed at |
|---|---|---|---|---|---|---|
| 30 ps | no delay | 0.334 to 0.744 V | every corner | no delay | 0.428 to 0.666 V | every corner |
| 40 ps | no delay | 0.528 to 0.998 V | every corner | no delay | 0.608 to 0.935 V | every corner |
| 50 ps | 451.2 ps, ff, 125 C | 0.772 to 1.105 V | every corner | 316.1 ps, tt, 27 C | 0.789 to 1.203 V | tt and ss, all temperatures |
| 60 ps | 423.0 ps, tt, 125 C | 1.008 to 1.137 V | every corner | 379.7 ps, ss, -40 C | 0.943 to 1.203 V | ss, -40 C and 125 C |
| 70 ps | 428.2 ps, ss, 125 C | 1.096 to 1.155 V | every corner | 256.3 ps, ss, 125 C | 1.192 to 1.203 V | ss, 125 C |
| 80 ps | 416.5 ps, ss, 125 C | 1.136 to 1.193 V | every corner | 211.3 ps, ss, 125 C | 1.201 to 1.203 V | none |
| 90 ps | 403.6 ps, ss, 125 C | 1.153 to 1.221 V | every corner | 194.1 ps, ss, 125 C | 1.202 to 1.219 V | none |
| 100 ps | 392.5 ps, ss, 125 C | 1.164 to 1.236 V | tt 125 C, ss -40 C, ss 125 C, ff 125 C | 185.2 ps, ss, 125 C | 1.202 to 1.238 V | none |
| 110 ps | 379.0 ps, ss, 125 C | 1.180 to 1.243 V | ss, 125 C | 180.0 ps, ss, 125 C | 1.203 to 1.247 V | none |
| 120 ps | 199.5 ps, ss, 125 C | 1.200 to 1.248 V | none | 177.1 ps, ss, 125 C | 1.205 to 1.252 V | none |
| 130 ps | 198.1 ps, ss, 125 C | 1.202 to 1.250 V | none | 175.9 ps, ss, 125 C | 1.210 to 1.254 V | none |
| 140 ps | 197.7 ps, ss, 125 C | 1.221 to 1.251 V | none | 175.7 ps, ss, 125 C | 1.226 to 1.255 V | none |
| 150 ps | 197.8 ps, ss, 125 C | 1.233 to 1.251 V | none | 175.9 ps, ss, 125 C | 1.238 to 1.257 V | none |
| 200 ps | 199.7 ps, ss, 125 C | 1.249 to 1.253 V | none | 178.2 ps, ss, 125 C | 1.254 to 1.259 V | none |
| 470 ps (full) | 199.1 ps, ss, 125 C | 1.211 V | none | 177.5 ps, ss, 125 C | 1.211 to 1.212 V | none |

At 30 and 40 ps writes fail at every corner (the 6T's write 0 everywhere, and the 8T's write 1 or
both of its writes), so no worst delay of the pair is printed. A write that failed is still listed
with its swing in `results.md`, beside the bench's reason. The least swing of each cell by corner,
8T/6T, in V:

| pulse | tt, 27 C | tt, -40 C | tt, 125 C | ss, -40 C | ss, 125 C | ff, -40 C | ff, 125 C |
|---|---|---|---|---|---|---|---|
| 30 ps | 0.613/0.560 | 0.469/0.567 | 0.573/0.526 | 0.355/0.452 | 0.334/0.428 | 0.744/0.666 | 0.694/0.619 |
| 40 ps | 0.868/0.794 | 0.717/0.805 | 0.821/0.746 | 0.581/0.674 | 0.528/0.608 | 0.998/0.935 | 0.930/0.863 |
| 50 ps | 1.042/1.176 | 1.056/0.999 | 0.994/0.930 | 0.772/0.867 | 0.798/0.789 | 1.105/1.203 | 1.060/1.203 |
| 60 ps | 1.119/1.203 | 1.127/1.203 | 1.090/1.202 | 1.064/1.105 | 1.008/0.943 | 1.137/1.203 | 1.113/1.203 |
| 70 ps | 1.145/1.203 | 1.149/1.203 | 1.130/1.203 | 1.138/1.203 | 1.096/1.192 | 1.155/1.203 | 1.137/1.203 |
| 80 ps | 1.159/1.203 | 1.161/1.203 | 1.148/1.203 | 1.158/1.203 | 1.136/1.201 | 1.193/1.203 | 1.160/1.203 |
| 90 ps | 1.186/1.203 | 1.190/1.203 | 1.165/1.203 | 1.167/1.203 | 1.153/1.202 | 1.221/1.219 | 1.191/1.205 |
| 100 ps | 1.203/1.205 | 1.205/1.207 | 1.193/1.203 | 1.180/1.203 | 1.164/1.202 | 1.236/1.238 | 1.214/1.219 |
| 110 ps | 1.224/1.226 | 1.227/1.228 | 1.209/1.209 | 1.202/1.205 | 1.180/1.203 | 1.243/1.247 | 1.229/1.238 |
| 120 ps | 1.237/1.239 | 1.239/1.240 | 1.229/1.229 | 1.210/1.217 | 1.200/1.205 | 1.248/1.252 | 1.237/1.247 |
| 130 ps | 1.243/1.246 | 1.244/1.247 | 1.240/1.241 | 1.227/1.231 | 1.202/1.210 | 1.250/1.254 | 1.242/1.252 |
| 140 ps | 1.247/1.250 | 1.247/1.251 | 1.245/1.248 | 1.237/1.240 | 1.221/1.226 | 1.251/1.255 | 1.246/1.255 |
| 150 ps | 1.248/1.253 | 1.249/1.253 | 1.248/1.252 | 1.242/1.245 | 1.233/1.238 | 1.251/1.256 | 1.248/1.257 |
| 200 ps | 1.251/1.256 | 1.251/1.256 | 1.252/1.257 | 1.249/1.254 | 1.250/1.254 | 1.251/1.256 | 1.253/1.259 |
| 470 ps | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.211 | 1.211/1.212 | 1.211/1.212 |

## Choice

| cell | pulse | worst delay, locked corners | under 240 ps | under 300 ps | least swing | 30 samples at tt |
|---|---|---|---|---|---|---|
| 8T | 120 ps | 199.5 ps, ss, 125 C | 40.5 ps | 100.5 ps | 1.200 V (ss, 125 C) | all met, worst 153.0 ps |
| 6T | 80 ps | 211.3 ps, ss, 125 C | 28.7 ps | 88.7 ps | 1.201 V (ss, 125 C) | all met, worst 139.4 ps |

The pulse changes the drive, not the swing. Every pulse that meets the rule takes the driven bitline
to ground or below at every corner (least swing 1.200 V or more), and so does the default. The 1.0 um
driver discharges the bitline quickly. As it turns off, the driven bitlines of both cells stand at
0.016 to 0.142 V after 80 ps and at -0.032 to 0.033 V after 120 ps. The write swing of both cells is
therefore full swing, and the pulses above are the shortest drive that meets the rule at the write
bench's timing. A swing below vdd (down to 0.33 V) comes only with a pulse at which that cell misses
the rule, so the swing itself never decides the choice.
The write bench and the energy bench keep the default pulse, for the reasons given under "Write
energy" below.

Below 120 ps the 8T's write 1 misses. R holds QB on BLB through N4, and once the driver is off BLB
floats. In the run at tt, 27 C and 90 ps QB fell to 0.06 V and then drifted up with BLB to 0.11 V by
the time W began to return (320 ps after W falls). W's rising edge lifted it above its 10 % level
(0.12 V), and only then did the restored feedback pull it down for good. In the 35 grid runs where
the 8T's write 1 took longer than 240 ps it took 366.1 ps (ff, 125 C at 100 ps) to 451.2 ps
(ff, 125 C at 50 ps), with a restore slack of at most 3.9 ps. The step is sharp. At ss, 125 C the 8T
takes 199.5 ps at 120 ps and 379.0 ps at 110 ps. The 6T has no cut, and its delay falls
smoothly with the pulse, from 256.3 ps at 70 ps to 211.3 ps at 80 ps (ss, 125 C).

These runs hold the pulse fixed at every corner. A pulse made by the delay chain will shorten at ff
and lengthen at ss, so the chain must give at least 120 ps (8T) and 80 ps (6T) at every corner,
measured as here from the driver turning on to its turning off, with the accesses rising 20 ps after
the driver.

## Mismatch

At 120 ps all 30 samples of the 8T met the rule, with delay_ps at most 153.0 ps (sample 6),
written_pct at least 95.5 % and restore_slack_ps at least 217.0 ps. At 80 ps all 30 samples of the
6T met it, with delay6t_ps at most 139.4 ps (sample 20). No pulse was refused by the samples. The
same run has the 8T at 80 ps, where all 30 samples miss (worst 399.4 ps, sample 3), as at the
corners.

## Crossings

The crossings are not part of the rule. At 120 ps the 8T misses at three of the eight: sf, -40 C
(381.0 ps), sf, 125 C (383.9 ps) and ss, -40 C, 1.08 V (401.5 ps), each the late write 1 above. At
80 ps the 6T misses at ss, -40 C, 1.08 V (460.8 ps), where the 8T does not write at all. The
shortest pulses of the grid that meet 240 ps at every crossing, as every longer pulse does, are
140 ps for the 8T (234.7 ps at ss, -40 C, 1.08 V) and 110 ps for the 6T (234.3 ps, the same
crossing). At full swing the 8T takes 232.5 ps there.

## Write energy

The write energy bench (`benches/wenergy.sp`, transistor-level row drivers, the same `pulse`) was
run at tt, 27 C, at ss, -40 C and ss, 125 C, and at ff, 125 C. Each cell is taken at its own pulse,
and at full swing. Energies are write 0 / write 1 in fJ, with the precharge's bitline part in
brackets. The savings are `saving_pct` of the bench, the smaller of the two writes' savings against
the 6T.

| corner | 8T, 120 ps | 8T, 470 ps | 6T, 80 ps | 6T, 470 ps | saving, own pulses | saving, 470 ps |
|---|---|---|---|---|---|---|
| tt, 27 C | 52.63 / 56.61 (18.69 / 18.15) | 52.96 / 62.24 (18.90 / 19.56) | 42.18 / 41.15 (17.86 / 17.13) | 42.86 / 42.05 (17.91 / 17.21) | -37.57 % | -48.01 % |
| ss, -40 C | 52.01 / 54.78 (19.01 / 18.05) | 52.81 / 59.30 (19.19 / 20.10) | 41.44 / 40.42 (18.42 / 17.48) | 42.16 / 41.49 (18.35 / 17.50) | -35.53 % | -42.93 % |
| ss, 125 C | 51.98 / 54.93 (18.93 / 18.23) | 52.91 / 58.56 (19.22 / 20.01) | 41.65 / 40.69 (18.37 / 17.68) | 42.38 / 41.70 (18.29 / 17.61) | -35.00 % | -40.43 % |
| ff, 125 C | 53.07 / no energy (18.18 / none) | 53.55 / 65.06 (18.48 / 18.86) | 43.59 / 42.55 (17.12 / 16.49) | 44.27 / 43.32 (17.30 / 16.66) | none | -50.18 % |

At ff, 125 C and 120 ps the 8T's write 1 did not flip in the energy bench (Q 0.000 V and QB 1.198 V
at its window's end), although it met the rule in the write bench at every corner. The energy
bench's row drivers bring the accesses to the cell late. The access that writes through the driven
bitline reaches 50 % at the cell, after the driver's input falls (in the energy bench the driver's
gate follows its input through one inverter):

| access | write bench | energy bench |
|---|---|---|
| 8T write 0, WL | 20 ps | 86 to 124 ps |
| 8T write 1, R | 20 ps | 129 to 194 ps |
| 6T, WL | 20 ps | 100 to 144 ps |

So at 120 ps and at 80 ps the energy bench turns the driver off before R (8T write 1) or the 6T's WL
opens, at every corner run. Its energies at these pulses are those of a write whose bitline is
released before the access opens, not of the write that the write bench timed. Read from
`wenergy.dat` at tt, 27 C, ss, 125 C and ff, 125 C, the 8T's write 1 at 120 ps hangs with Q near
0.45 V and QB between 0.2 and 0.6 V until W and WB return, and then settles to 1 at tt, 27 C and
ss, 125 C and back to 0 at ff, 125 C. The saving of the shorter pulse (5.6 fJ on the 8T's write 1 at
tt) therefore cannot be credited to the write chosen here. Before a pulse shorter than the default
is adopted, it must be set from the accesses at the cell and checked with the row drivers in place.
Of the pulses run in both benches, only the default met the rule in the write bench and kept the
driver on until the accesses opened in the energy bench.

## Runs

Every figure above is from these runs, on commit f814eef, 2026-12-25, signoff 1.6c, ngspice-45, made
by `make -C studies/write_swing` with a clean tree (`results.md` names the same commit):

| run | command |
|---|---|
| grid | `signoff sim studies/write_timing/write.toml write_timing --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot --at pulse=30p,40p,50p,60p,70p,80p,90p,100p,110p,120p,130p,140p,150p,200p,470p -j 2 --out build/studies/write_swing/grid` |
| crossings | `signoff sim studies/write_timing/write.toml write_timing --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ss_cold_high,ff_hot_low,ff_hot_high --at pulse=30p,40p,50p,60p,70p,80p,90p,100p,110p,120p,130p,140p,150p,200p,470p -j 2 --out build/studies/write_swing/crossings` |
| mismatch | `signoff sim studies/write_timing/write.toml write_timing --samples 30 --corner tt --at pulse=80p,120p -j 2 --out build/studies/write_swing/mismatch` |
| energy | `signoff sim signoff/wolcellkit.toml wenergy --corner tt,ss_cold,ss_hot,ff_hot --at pulse=80p,120p,470p -j 2 --out build/studies/write_swing/energy` |

`swing.py` refuses a table when a run folder, post log or waveform is missing or garbled, when the
corners differ from those of the specification or the crossings' configuration, and when the grid
chooses a pulse that the mismatch or energy run did not take (the Makefile's `CHOSEN`).

# Crossings

The cell benches at the crossings that the specification's ranges allow, outside CI.
`crossings.toml` includes the project's configuration and adds eight corners: sf and fs at -40 and
125 C, and ss at -40 C and ff at 125 C, each at 1.08 V and 1.32 V. The seven locked corners run as
well, and for the snm bench the 30 mismatch samples too.

    signoff sim studies/crossings/crossings.toml BENCH

## snm

Results on the extracted cells, from that command on commit 50398fb, 2026-12-25
(signoff 1.6c). The rows hold_snm (at least 300 mV) and read_snm (at least 150 mV) are written for
1.2 V and the locked corners only; the figures at the crossings are held to the same limits here.

| corner | process | vdd | temp | hold, 8T | read, 8T | hold, 6T | read, 6T |
|---|---|---|---|---|---|---|---|
| sf_cold | sf | 1.20 V | -40 C | 504.9 mV | 314.9 mV | 503.5 mV | 285 mV |
| sf_hot | sf | 1.20 V | 125 C | 443.9 mV | 260.2 mV | 451.5 mV | 236.8 mV |
| fs_cold | fs | 1.20 V | -40 C | 478.3 mV | 263.5 mV | 482.9 mV | 239.7 mV |
| fs_hot | fs | 1.20 V | 125 C | 408 mV | 195.9 mV | 421.4 mV | 181.5 mV |
| ss_cold_low | ss | 1.08 V | -40 C | 476.6 mV | 282 mV | 478.5 mV | 254 mV |
| ss_cold_high | ss | 1.32 V | -40 C | 553.5 mV | 332 mV | 557.4 mV | 297 mV |
| ff_hot_low | ff | 1.08 V | 125 C | 373.2 mV | 191.6 mV | 382.5 mV | 178.9 mV |
| ff_hot_high | ff | 1.32 V | 125 C | 426.9 mV | 201.8 mV | 443.5 mV | 192.6 mV |

Every crossing holds both rows. The least figures are at ff, 125 C and 1.08 V: hold 373.2 mV and
read 191.6 mV for the 8T. No case needed mending, and none is added to signoff/pending.

The cells hold no resistor or capacitor device, so the kit's resistor and capacitor corners do not
bear on this bench; only the extracted wiring capacitance is passive.

## ncurve

Results on the extracted cells, from `signoff sim studies/crossings/crossings.toml ncurve --samples 0 -j 2`
on commit 1ce8ac3, 2026-12-25 (signoff 1.6c). The bench takes the N-curve of each cell at both
storage nodes, the 8T's at Q with WL open and at QB with R open, and the 8T's again with its
feedback cut (W = 0, WB = vdd). The row write_trip (WTV at least 200 mV, the worse node) is written
for 1.2 V and the locked corners only; the figures at the crossings are held to the same limit
here. The seven locked corners of this run repeat the figures of `signoff sim
signoff/wolcellkit.toml ncurve -j 2` on commit 508c771.

| corner | SVNM, 8T at Q | SVNM, 8T at QB | WTV, 8T at Q | WTV, 8T at QB | SVNM, 6T | WTV, 6T |
|---|---|---|---|---|---|---|
| sf, 1.20 V, -40 C | 462.4 mV | 468.6 mV | 619.0 mV | 599.5 mV | 488.9 mV | 592.4 mV |
| sf, 1.20 V, 125 C | 392.1 mV | 408.2 mV | 669.2 mV | 637.5 mV | 452.6 mV | 608.7 mV |
| fs, 1.20 V, -40 C | 369.6 mV | 370.8 mV | 694.2 mV | 676.5 mV | 431.0 mV | 632.7 mV |
| fs, 1.20 V, 125 C | 290.7 mV | 302.1 mV | 750.5 mV | 720.2 mV | 400.5 mV | 640.3 mV |
| ss, 1.08 V, -40 C | 399.6 mV | 400.1 mV | 586.7 mV | 576.5 mV | 421.0 mV | 565.3 mV |
| ss, 1.32 V, -40 C | 460.8 mV | 466.4 mV | 731.5 mV | 712.0 mV | 505.3 mV | 687.0 mV |
| ff, 1.08 V, 125 C | 300.3 mV | 311.8 mV | 633.6 mV | 604.3 mV | 376.8 mV | 556.5 mV |
| ff, 1.32 V, 125 C | 320.0 mV | 335.6 mV | 805.6 mV | 766.4 mV | 438.5 mV | 685.8 mV |

Every crossing holds write_trip, and QB sets the 8T's WTV at each of them. The least is 576.5 mV at
ss, -40 C and 1.08 V, with 586.7 mV at Q. Q sets the 8T's SVNM at every crossing, and its least is
290.7 mV at fs, 125 C and 1.20 V. The 6T's two nodes gave equal figures at every crossing
(ncurve_6t_sides, 0 %). With the feedback cut, each of the 8T's curves crossed zero once at every
crossing, at Q between 93.8 mV (ss, 1.08 V, -40 C) and 194.1 mV (ff, 1.32 V, 125 C) and at QB at
vdd, so the cut cell holds a single state under this bias and has no write trip to print. No case
needed mending, and none is added to signoff/pending.

## write

Results on the extracted cells, from `signoff sim studies/crossings/crossings.toml write --samples 0
-j 4` on commit 758653b, 2026-12-25 (signoff 1.6c). The row write_delay (at most 300 ps) is written
for 1.2 V and the locked corners only; the figures at the crossings are held to the same limit
here. The write's edge is QB's last crossing of its 90 % level inside the write's window, and W
returns to hold 100 ps after WB on a 100 ps edge (studies/write_timing, "W's return").

| corner | write 0, 8T | write 1, 8T | 6T, worse | 8T written nodes, from the wrong rail | restore slack |
|---|---|---|---|---|---|
| sf, 1.20 V, -40 C | 146.2 ps | 107.9 ps | 128.6 ps | 96.6 % | 223.8 ps |
| sf, 1.20 V, 125 C | 162.4 ps | 123.7 ps | 147.4 ps | 95.8 % | 207.6 ps |
| fs, 1.20 V, -40 C | 138.7 ps | 81.9 ps | 116.1 ps | 96.1 % | 231.3 ps |
| fs, 1.20 V, 125 C | 156.1 ps | 94.8 ps | 136.5 ps | 95.0 % | 213.9 ps |
| ss, 1.08 V, -40 C | 232.5 ps | 140.7 ps | 207.3 ps | 91.7 % | 137.5 ps |
| ss, 1.32 V, -40 C | 143.0 ps | 89.7 ps | 121.1 ps | 96.4 % | 227.0 ps |
| ff, 1.08 V, 125 C | 151.5 ps | 113.5 ps | 136.6 ps | 95.7 % | 218.5 ps |
| ff, 1.32 V, 125 C | 112.3 ps | 87.7 ps | 97.7 ps | 96.3 % | 257.7 ps |

The column "from the wrong rail" is how far the written nodes of the 8T stand from the rail they
left, in % of vdd, as the accesses close, and the restore slack runs from QB's 90 % point to W's
return. Each is the lesser of the two writes.

Every crossing holds the row. The least figures are at ss, -40 C and 1.08 V: a write delay of 232.5
ps (22.5 % under the row, 3 % under the 240 ps that leaves the row 20 % margin), 91.7 % for Q of a
cell written 1 as the accesses close, and 137.5 ps of restore slack. With W and WB returning
together on 20 ps edges, the timing of commit 630aa46, the last-crossing edge timed the 8T's write 1
at 302.6 ps at that crossing, because W's return kicked QB back through its level. The timing was
mended, and the case stays as the row write_delay_low_supply of the project's configuration, which
runs the write bench at ss, -40 C and 1.08 V in every `signoff run`.

## read

Results on the extracted cells, from `signoff sim studies/crossings/crossings.toml read --samples 0`
on commit 630aa46, 2026-12-25 (signoff 1.6c). The row read_current (at least 15 uA) is written for
1.2 V and the locked corners only; the figures at the crossings are held to the same limit here.

| corner | read current, 8T | QB in read, 8T | read current, 6T |
|---|---|---|---|
| sf, 1.20 V, -40 C | 67.27 uA | 132 mV | 71.01 uA |
| sf, 1.20 V, 125 C | 60.22 uA | 154.3 mV | 63.49 uA |
| fs, 1.20 V, -40 C | 82.16 uA | 152.7 mV | 87.6 uA |
| fs, 1.20 V, 125 C | 72.45 uA | 177.7 mV | 77.08 uA |
| ss, 1.08 V, -40 C | 40.03 uA | 103.4 mV | 42.17 uA |
| ss, 1.32 V, -40 C | 84.25 uA | 141.6 mV | 88.16 uA |
| ff, 1.08 V, 125 C | 59.04 uA | 163.9 mV | 63.26 uA |
| ff, 1.32 V, 125 C | 99.93 uA | 217.9 mV | 106.54 uA |

Every crossing holds the row. The least is 40.03 uA at ss, -40 C and 1.08 V. No case needed
mending, and none is added to signoff/pending.


## Periphery: control, read output and precharge

Results on the extracted cells, from `signoff sim studies/crossings/crossings.toml control readout
precharge --corner sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ss_cold_high,ff_hot_low,ff_hot_high -j 4`
on commit a769d63, 2026-12-25 (signoff 1.6c). At ss_cold_high that run's precharge bench printed
nothing, because its capacitance sink, 900 ps long then, did not take BLB from 99 % to 10 % of
1.32 V. Commit 6d96003 lengthened the sinks to 1.1 ns, and the same command on it at ss_cold_high
gives the figure below. Times in ps. The rows of the project's own configuration are held to their
limits here too.

| corner | lead | restore | wlag | close | pcon | sense | cycle | hold | read margin | read errors | precharge restore |
|---|---|---|---|---|---|---|---|---|---|---|---|
| sf_cold | 70.8 | 501.1 | 253.5 | 575.8 | 443.2 | 1072.8 | 3824.5 | 0 | 708.8 | 0 | 154.5 |
| sf_hot | 78.4 | 569.0 | 286.8 | 635.6 | 520.4 | 1230.5 | 4162.7 | 0 | 859.5 | 0 | 161.6 |
| fs_cold | 66.3 | 488.5 | 280.9 | 577.2 | 483.8 | 1100.7 | 3926.4 | 0 | 762.1 | 0 | 169.1 |
| fs_hot | 73.8 | 569.8 | 326.4 | 642.8 | 567.9 | 1281.9 | 4333.7 | 0 | 925.8 | 0 | 182.9 |
| ss_cold_low | 117.6 | 887.0 | 469.6 | 1037.4 | 835.5 | 1935.4 | 6860.8 | 0 | 1293.1 | 0 | 265.0 |
| ss_cold_high | 69.1 | 537.6 | 277.7 | 595.1 | 485.8 | 1157.2 | 3959.0 | 0 | 811.2 | 0 | 159.0 |
| ff_hot_low | 74.2 | 499.7 | 278.1 | 584.4 | 487.6 | 1118.5 | 3926.6 | 0 | 765.9 | 0 | 163.6 |
| ff_hot_high | 55.1 | 384.0 | 212.4 | 430.2 | 372.6 | 855.8 | 2879.6 | 0 | 610.6 | 0 | 117.6 |

Every row holds at every crossing but one. At ss_cold_low the cycle takes 6860.8 ps, over the
control_cycle row's 6000 ps and over the block's 6.6 ns least clock period, because the slow
devices at 1.08 V stretch the chain. It is not mended and is not a row: at that crossing the block
needs a clock period of at least 7.6 ns (the cycle with 10 % added). The least lead, 55.1 ps at
ff_hot_high, and the least restore, 384.0 ps there, keep their rows. The flip-flop bench was not run
at the crossings.

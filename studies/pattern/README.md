# Pattern

The study runs the 8x8 block (`sram8t_array8x8`) through its 32-cycle pattern at transistor level.
Cycles 0 to 7 write the checkerboard into rows 0 to 7 (row r takes 01010101 when r is even and
10101010 when it is odd, DIN0 first), cycles 8 to 15 read rows 0 to 7, cycles 16 to 23 write the
inverse and cycles 24 to 31 read it back. Each run is one ngspice process on one core, with the
kit's `.spiceinit` beside the deck and the models of `cornerMOSlv.lib` at the corner's process.

Run it from the project's root:

    make -C studies/pattern

This runs the tests of the measurement and of the stimulus, then four runs (tt at 27 C and ss at
-40 C, each with CLK high for 50 % and for 25 % of the period), two at a time, and rewrites
`results.md`. `make -C studies/pattern PERIOD=2.5n` sets another clock period, and
`OPTIONS=--schematics` takes every cell from its schematic. The run folders go to
`build/studies/pattern/CORNER_dutyN/`.

## Netlists

The top subcircuit is taken from `build/netlist/sram8t_array8x8.spice`. Each cell it instantiates
is taken from `build/extracted/CELL.spice` where signoff has extracted it (`signoff extract`), and
from its schematic in `build/netlist/CELL.spice` otherwise. With `--schematics` every cell is taken
from its schematic. `results.md` names the netlist used for each cell and the start of its SHA-256,
because the cells are regenerated while the periphery is tuned.

## Stimulus

| input | value in cycle k |
|---|---|
| SEL[7:0] | one-hot, the bit of the cycle's row |
| WE | 1 in a write cycle, 0 in a read cycle |
| DIN[7:0] | the written word in a write cycle, 0 in a read cycle |

The value for cycle k is applied `--hold` after the rising edge of cycle k - 1 (and from time 0 for
cycle 0), so no input is held for a whole cycle. After the last cycle every input returns to 0.
Every edge is 20 ps, centred on its time.

Every cell starts from `.ic` holding the inverse of the word it is first written, so that every
write flips every cell. The control's start latch starts idle (`run` at 0 and `runb` at vdd inside
the control instance). The flip-flops' outputs and DOUT start at 0 as well, because a latch left
free in the operating point can settle halfway between its states.

| option | meaning | default |
|---|---|---|
| `--period` | clock period | 3n, 6.6n from the Makefile |
| `--duties` | share of the period with CLK high, in % | 50,25 |
| `--corners` | corners of the locked limits | tt,ss_cold |
| `--hold` | inputs change this long after each rising edge | 150p |
| `--edge` | every edge, 0 to 100 % | 20p |
| `--step` | the transient's step cap | 20p |
| `--start` | the first rising edge | 500p |
| `--before` | results are sampled this long before the next rising edge | 20p |
| `--schematics` | every cell from its schematic | off |
| `--rshunt` | resistor from every node to ground (`.option rshunt`) | none, 1e12 from the Makefile |
| `--jobs` | runs at a time, at most 2 | 2 |
| `--out` | the folder of the run folders | build/studies/pattern |
| `--results` | the table written | studies/pattern/results.md |

At ss, -40 C ngspice can fail to find the block's operating point. In `make -C studies/pattern` at
commit 337b866 (2026-12-25, ngspice-45), with the control whose netlist's SHA-256 starts 693bc3809c1f,
gmin stepping, source stepping and the transient operating point all failed at both duties. With a
shunt of 1e12 ohm on every node the 50 % deck, cut to 7 ns, converged by gmin stepping. The
Makefile therefore passes `--rshunt 1e12`, which draws 1.2 pA from a node at vdd, far below the
currents that hold the cells and the latches.

## Measurement

Each read's DOUT is sampled `--before` ahead of the rising edge that follows the read cycle, and
compared with the word last written into that row. A level at or above 80 % of vdd is a 1, at or
below 20 % a 0, and a level between them counts as wrong. `errors` counts the bits read wrong, out
of 128. The measurement is `wolcellkit.measure.pattern`.

As a second method, the Q of every cell is sampled at the same instant at the end of every cycle.
`stored` counts the cells that do not hold what the array should hold at that point (out of 2048),
which includes a cell disturbed in a row that was not written and a cell flipped by a read.
`predicted` counts the read bits whose cell did not hold the written value as the read started.
The two counts of the reads agree bit for bit when the read path is sound, so a bit read wrong
with `predicted` at 0 is a failure of the read path, not of the cell.

Beside the counts, `results.md` gives each run's timepoints, its wall time and the part of
ngspice's analysis time spent on the operating point.

Each run folder also holds `probes.dat`, with CLK, the control's phases, the bitlines, the row
lines, the stored selects and the control's `run` net, for looking into a wrong bit.

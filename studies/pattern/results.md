# Pattern study results

Written by `studies/pattern/study.py` from `PYTHONPATH=src .venv/bin/python studies/pattern/study.py --period 6.6n --rshunt 1e12`, started on commit 9a0a1c5 (ngspice-45, signoff 1.6c), 2026-12-25. Every run is one ngspice process on one core, two at a time.

Inputs change 150 ps after each rising edge of CLK, every edge is 20 ps, the step cap is 20 ps, and results are sampled 20 ps before the next rising edge.

Every node has 1e+12 ohm to ground (`.option rshunt`), so that the operating point converges.

| corner | duty | period | errors | predicted | stored | timepoints | wall time | operating point |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 50 % | 6.6 ns | 0 | 0 | 0 | 11203 | 479 s | 13 s |
| tt, 27 C | 25 % | 6.6 ns | 0 | 0 | 0 | 11202 | 459 s | 13 s |
| ss, -40 C | 50 % | 6.6 ns | 0 | 0 | 0 | 11203 | 808 s | 18 s |
| ss, -40 C | 25 % | 6.6 ns | 0 | 0 | 0 | 11202 | 770 s | 14 s |

`errors` counts the DOUT bits read wrong out of 128. `predicted` counts the read bits whose cell did not hold the written value as the read started, and `stored` the cells that did not hold their expected value at the end of a cycle, out of 2048. The wall time is the whole ngspice run, and the operating point is the part of ngspice's analysis time spent before the transient.

## Cell netlists

Each run folder's `block.spice` holds these as simulated.

| cell | netlist | sha256 |
|---|---|---|
| sram8t | build/extracted/sram8t.spice | f37989c8413c |
| sram_control | build/extracted/sram_control.spice | d77d39f276d2 |
| sram_dff | build/extracted/sram_dff.spice | d7fae90995c6 |
| sram_precharge | build/extracted/sram_precharge.spice | e21d94a79d5c |
| sram_readout | build/extracted/sram_readout.spice | ef5325c9fa7a |
| sram_rowdrv | build/extracted/sram_rowdrv.spice | f09305327a05 |
| sram_wdriver | build/extracted/sram_wdriver.spice | 5d4977252f7f |

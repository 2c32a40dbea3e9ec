# Hold leakage over temperature

The study runs the leakage bench (`benches/leakage.sp`) on both extracted cells at tt, ss and ff,
1.2 V, from -40 C to 125 C in steps of 15 C and at 27 C, 39 corners in all. `leakage.toml` includes
the project's configuration and adds one corner for each process and temperature. Each figure is
the hold leakage of the worse stored value. The cell is held with VDD, both bitlines and W at vdd
and WB, WL and R at 0, and every current drawn from the lines at vdd is counted: VDD, BL and BLB
for both cells, and W for the 8T. The lines at 0 V draw nothing from vdd, so the bench prints their
currents apart and does not add them. The same lines are counted at every corner.

A second part, `offsum.py`, simulates every device of sram8t alone at the bias of a bench run and
compares two sums of its currents with the bench's `ileak_q1_na` and `ileak_q0_na`.

    make -C studies/leakage          # the runs, results.md, the plot and offsum.md
    make -C studies/leakage offsum OFFSUM="FOLDER ..." BENCH_RUN="COMMAND"
    make -C studies/leakage clean    # removes build/studies/leakage

By default the offsum target reads the study's own runs at tt, 27 C and 125 C. OFFSUM can name
any run folders of the bench (build/signoff/NAME.sim.leakage/spec/leakage/CORNER), and BENCH_RUN
is the command that made them, for the first line of `offsum.md`.

| file | written by | contents |
|---|---|---|
| `results.md` | `table.py` | the table of both cells at every corner, naming its run in its first line |
| `offsum.md` | `offsum.py` | both sums against the cell, and every lone device's currents, naming its run in its first line |
| `build/studies/leakage/leakage.png` | `table.py` | the figures of `results.md` against temperature, log scale, not committed |
| `build/studies/leakage/sim/` | `signoff sim` | every corner's deck, log and data files |
| `build/studies/leakage/offsum/NAME/` | `offsum.py` | the lone-device deck of run folder NAME, its log and `lone_op.dat` |

The whole target took 17 s on 2 cores in the run named under Results. `table.py` needs matplotlib in
`.venv`, which `make studies` installs. It fails on a corner whose post log lacks a figure, so the
status of `signoff sim` is not used: the hold_leakage row is judged at every corner given with
`--corner`, and the hot corners miss its 1 nA, which binds at tt, 27 C only.

## Lone devices

`offsum.py` takes four files from a run folder of the bench:

| file | used for |
|---|---|
| `run.sp` | signoff's header (model libraries, corner, temperature, seed), copied into the lone-device deck |
| `cells.spice` | the extracted sram8t, each device line with its w, l, ad, as, pd and ps |
| `leakage_bias.dat` | the level of every net of both 8T instances (Q, QB, a, b and the ports) at the bench's operating point |
| `post.log` | the bench's `ileak_q1_na` and `ileak_q0_na` |

Extraction numbers the devices X0 to X7 and may swap drain and source, so each extracted device is
matched to its row of the 8T's device table by model, gate, bulk and the two channel ends. A device
line that fits no row, a row that no device or two devices fit, and an element other than a kit
device or a capacitor are refused. So is a mismatch sample, because a lone device would not repeat
its draw. The deck holds every device of each stored value alone, its four terminals on ideal
sources at the bench's levels, and writes the current of each terminal and the model's channel
current (PSP `ids`) from one operating point.

| sum | what is added | what it shows |
|---|---|---|
| off-current sum | the channel current of each off device | the share of the hold leakage carried by channel leakage of the off devices |
| full sum | every terminal current that a lone device draws from VDD, BL, BLB or W, the gate and junction currents of the on devices included | the current that the cell draws from its lines at vdd is what its devices draw from them, so this sum must equal the bench's figure. A wrong source, sign or unit in the bench, or a line left out, shows here. |

A device counts as off when its gate is within 50 mV of its source (the lower channel end of an
NMOS, the higher of a PMOS) and at least vdd/2 lies across its channel. At the bench's bias this
picks:

| stored | off devices | not counted |
|---|---|---|
| 1 (Q high) | N2 (Q to VSS), P1 (QB to VDD), N4 (BLB to QB) | P2, P3, N1 and N5 are on, and N3 has Q and BL both at vdd |
| 0 (Q low) | P2 (VDD to a), N1 (b to VSS), N3 (BL to Q) | N2 and P1 are on, N4 has QB and BLB both at vdd, and P3 and N5 are the stack partners |

Storing 0, the inner nodes settle where the two devices of each stack pass the same current: a at
131.5 mV and b at 1031.4 mV at tt, 27 C. P2 then holds 1.07 V and N1 1.03 V, while P3 and N5 see
0.13 V and 0.17 V, their gates (WB at 0, W at vdd) as far past their sources in the on direction.
Each partner carries the channel current of the off device it is stacked on, less the gate and
junction currents at the inner node, so it is not counted again. Storing 1, a is at vdd and b at 0,
and both partners are fully on. The lone devices sit at the bench's inner-node levels rather than
across the full rail, so the stack effect stays in the off-current sum.

## Results

The temperature sweep and the sums come from `make -C studies/leakage` at commit 72cc20b
(ngspice-45, signoff 1.6c, 2026-12-25), whose runs are named in the first lines of `results.md` and
`offsum.md`.

| figure | value |
|---|---|
| 8T at tt, 27 C | 66.74 pA (stored 1), 15 times under the row's 1 nA |
| 8T against the 6T | 2.13 times at tt, 27 C, and 1.17 (ff, 80 C) to 3.62 (ss, -40 C) times over the study |
| first corner where the 8T passes 1 nA | tt at 110 C (1000.11 pA), ff at 65 C (1145.72 pA), none at ss |
| 8T's worse stored value | 1 up to 65 C at tt and ff and up to 80 C at ss, 0 above |

W draws 22.09 pA into N5's gate for a stored 1 at tt, 27 C, a third of the 8T's figure, and next to
nothing for a stored 0, where N5's channel ends sit at 1.03 V and 1.2 V. The gate current grows far
more slowly with temperature than channel leakage, so the stored 1 stays the worse value up to
65 C at tt, and the 8T's lead over the 6T is largest in the cold and at ss. From -40 C to 35 C the
8T's leakage at tt grows 1.14 to 1.32 times every 15 C, and from 65 C up 1.75 to 1.81 times.
Storing 0, the off pull-down of QB is N1 (0.80 um), against N2 (0.50 um) for a stored 1, and the
stored 0 leaks more once the off devices carry most of the current.

The sums in `offsum.md` are taken on the study's runs at tt, 27 C and tt, 125 C. The full sum meets
the cell's figure within 0.01 pA at both temperatures and both stored values. At tt, 27 C the off
devices carry 26.6 % (stored 1) and 64.1 % (stored 0) of the hold leakage, and the rest is gate
tunneling through the on devices. Storing 1, N1 and N5 (0.80 um each, with 1.2 V across the gate)
each take 22.09 pA into the gate: N5 from W and N1 from Q, and so from VDD through P2 and P3.
Storing 0, N2's gate takes 11.74 pA from QB. At tt, 125 C the channel leakage of the off devices
has grown 63 to 102 times and the gate currents 1.6 times, and the off devices carry 93.0 % and
94.3 %.

# studies/review_cases: schematic runs for review cases RC-2 and RC-3

Two review cases on the plan were argued from reading alone. These are the shortest schematic
simulations that test them. The cells are the emitted netlists `build/netlist/sram8t.spice` and
`build/netlist/sram6t.spice`. The models are `cornerMOSlv.lib` from
`$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models`. Every bitline carries an explicit 10 fF capacitor,
named in the deck. It stands in for the extracted array's load, which does not exist yet.

## Run

    make -C studies/review_cases

| deck | corner, temperature | run folder, from the project's root | analysis |
|---|---|---|---|
| `case2_ff125.cir` | ff, 125 C | `build/studies/review_cases/case2_ff125/` | tran 0 to 520 ns, max step 0.5 ns |
| `case2_tt27.cir` | tt, 27 C | `build/studies/review_cases/case2_tt27/` | the same deck at tt, 27 C |
| `case3_energy.cir` | tt, 27 C | `build/studies/review_cases/case3_energy/` | tran 0 to 2.5 ns, max step 2 ps |

Each run folder holds a copy of the deck, the kit's `.spiceinit`, `run.log` and `results.txt` (the
deck's `name = value` lines). Every deck sets `num_threads=1`. No deck has a random source, so no
seed is needed. The kit's `.spiceinit` finds the models and OSDI files through `$PDK_ROOT/$PDK`, so
the Makefile sets `PDK=ihp-sg13g2` for each run. A run fails on any ngspice error or failed
measurement. All three runs together take about 5 s.

Every figure below comes from run 2026-12-25, `make -C studies/review_cases` (ngspice 45). The name
in brackets is the line in that deck's `results.txt`. Halving the maximum step changed no energy by
more than 0.1 % and no flip time by more than 1 ns.

## RC-2: slow clock, floating BLB (ff 125 C)

Claim: if the phases followed the levels of a 1 MHz CLK, BLB would float for about 500 ns during a
read. The selected cell stores QB = 1, so its N4 leaves BLB high. The seven other cells of the column
store QB = 0 with R = 0, so their N4 leaks BLB down toward QB.

### Set-up

| item | conditions |
|---|---|
| N4 leakage | One sram8t cell in hold, storing QB = 0: W = 1.2 V, WB = WL = R = 0, BL = 1.2 V. BLB is held at 1.2 V by VBLBL. The figure is the current from VBLBL, averaged over 100 to 500 ns. A second cell storing QB = 1 gives the BLB-side junction and gate leakage on its own. |
| droop estimate | 7 × leakage × 500 ns / 10 fF |
| read column | One selected cell (R = 1.2 V, QB = 1) and 7 unselected cells (R = 0, QB = 0) share BLB, with CBLB = 10 fF. BLB starts at 1.2 V (`.ic`) and floats from t = 0. BL is held at 1.2 V. |
| phase-2 retention | Cells store a 1 (Q = 1.2 V, QB = 0). W falls and WB rises at 0.5 ns. Q is read 500 ns later, at 500.5 ns. WL falls at 500.6 ns. W and WB are restored at 501.0 ns. BL is held at 1.2 V and R = 0. Four cells: WL = 0 or WL high for the whole phase, each with BLB held at 1.2 V or at 0 V. |

### Results

| figure | ff, 125 C | tt, 27 C |
|---|---|---|
| leakage into one N4 from BLB, QB = 0 [`i_n4_leak_pa`] | 1944 pA | 5.7 pA |
| of which BLB junction and gate leakage [`i_blb_junc_pa`] | 3.2 pA | 0.35 pA |
| droop estimate, 7 cells, 10 fF, 500 ns [`droop_7cells_500ns_calc_mv`] | 680 mV | 2.0 mV |
| BLB at 500 ns, transient [`v_blb_500ns`] | 0.945 V | 1.198 V |
| droop at 500 ns, transient [`droop_blb_500ns_sim_mv`] | 255 mV | 1.6 mV |
| time for BLB to lose 100 mV [`t_blb_100mv_ns`] | 91 ns | none within 520 ns |
| QB of the selected cell at 500 ns [`v_xs_qb_500ns`] | 1.200 V | 1.200 V |

The transient droop is smaller than the estimate because N4's off current falls with its drain
voltage.

| phase-2 cell, stored 1 | WL | BLB | ff 125 C: Q at 500 ns | ff 125 C: Q falls through 0.6 V | ff 125 C: Q after restore (520 ns) | tt 27 C: Q at 500 ns |
|---|---|---|---|---|---|---|
| XP0 (the case asked) | 0 | 1.2 V | 0.000 V | 83 ns into phase 2 | 0.000 V | 1.265 V |
| XP1 | 1.2 V | 1.2 V | 0.170 V | 88 ns | 0.000 V | 1.304 V |
| XP2 | 0 | 0 | 0.000 V | 104 ns | 0.000 V | 1.264 V |
| XP3 | 1.2 V | 0 | 0.170 V | 109 ns | 0.000 V | 1.304 V |

Results lines: `v_xpN_q_500ns`, `t_xpN_flip_ns`, `v_xpN_q_end`. At tt 27 C no cell flips (`t_xpN_flip_ns = -1`), and Q
is back at 1.200 V after the restore.

With W = 0 and WB = 1, N5 and P3 are both off, so a stored 1 is held only by charge. N2's off current
discharges Q. P1 then pulls QB up and the cell flips. A high WL does not save the cell: N3 passes
BL only as far as VDD - Vt and loses to N2 once QB rises. A stored 0 keeps N2 and P1 on in phase 2.
It was not run.

### Verdict: holds

At ff 125 C each unselected N4 leaks 1.94 nA into its cell, almost all of it through the channel. A
BLB left floating loses 100 mV in 91 ns and 255 mV in 500 ns. The linear estimate of 680 mV
overstates this. Whether 0.945 V still reads as the value that leaves BLB high depends on the sense
threshold. That threshold is not designed yet (open). The same slow clock breaks writes more
clearly. A stored 1 on a row held in phase 2 for 500 ns is lost at ff 125 C in all four bitline
conditions, 83 to 109 ns after W falls, and the restore does not bring it back. At tt 27 C neither
effect matters: the droop is 1.6 mV and every cell keeps its 1. This supports timing each phase
from the clock edge, not from the level of CLK (design notes, section 3).

## RC-3: write energy (tt 27 C)

Claim: write 1 (ratioed, through N4 against P1, feedback on) saves about nothing against the 6T's
write. In the array's phase 1, a cell going from 1 to 0 first discharges its precharged BLB through
N4 when R rises on the whole row.

### Set-up

Five independent columns, each with one cell, are simulated together, and each column has its own
sources. Every column has CBL and CBLB of 10 fF each, precharged to 1.2 V. Each has a PMOS
precharge pair (W/L 1.0/0.13 um, gate `pcb`, fed from its own precharge supply VPRE_x) and one NMOS
write driver per bitline (W/L 1.0/0.13 um, gate pulse, no ideal switch). The precharge is off from
0.2 ns and back on for the restore until 2.5 ns. Edges are 50 ps. "Stored 1" means Q = 1.2 V in
both cells.

| write | sequence (ns, start of each edge) |
|---|---|
| a: 8T, 0 -> 1 | R high 0.4 to 0.7, BLB driver 0.4 to 0.75, restore from 0.9 |
| b: 8T, 1 -> 0, two-phase | phase 1: R high 0.4 to 0.7, BLB floating. Phase 2: W low and WB high 0.8 to 1.4, WL high 0.9 to 1.2, BL driver 0.9 to 1.25. Restore from 1.5 |
| c: 8T, 1 -> 0, section-3 mode | as b with R held at 0 |
| d1: 6T, 0 -> 1 | WL high 0.4 to 0.7, BLB driver 0.4 to 0.75, restore from 0.9 |
| d0: 6T, 1 -> 0 | WL high 0.4 to 0.7, BL driver 0.4 to 0.75, restore from 0.9 |

The energy from 0 to 2.5 ns is counted for every voltage source of a column: the supply VVDD_x,
the precharge supply VPRE_x, the row lines (R, W, WB, WL) and the column controls (`pcb` and both
driver gates). It is counted on two bases:

| basis | definition | use |
|---|---|---|
| drv | 1.2 V × the charge a source delivers while its line is driven high (rising edge or high level) | What a CMOS driver from a 1.2 V supply draws. The verdict uses this basis. |
| net | integral of v × i over the source | The plain integral. An ideal pulse source takes back its falling edge's charge, so a row line costs close to 0 on this basis. |

For the DC supplies the two bases are equal. Check, same run:

| check | net | drv | expected |
|---|---|---|---|
| chk1: 10 fF charged from 0 to 1.2 V through 10 kOhm by a 1.2 V step with a 1 ps edge [`e_chk1_*`] | 14.38 fJ | 14.40 fJ | C V^2 = 14.40 fJ (14.38 fJ for a 1 ps ramp) |
| chk2: 10 fF through 100 Ohm, pulse 0 -> 1.2 V -> 0 with 50 ps edges [`e_chk2_*`] | 0.57 fJ | 14.38 fJ | net: R loss only; drv: C V^2 |

### Results

Energy per write in fJ, on the drv basis [`e_vdd_x_drv`, `e_pre_x_drv`, `e_x_row`, `e_x_col`, `e_x_drv`, `e_x_net`]:

| write | VDD | precharge | row lines | column controls | total, drv | total, net | Q crosses 0.6 V [`t_write_x_ps`] | Q at 2.5 ns |
|---|---|---|---|---|---|---|---|---|
| a: 8T 0 -> 1 | 13.05 | 18.91 | 2.99 | 7.97 | 42.92 | 36.08 | 248 ps | 1.200 V |
| d1: 6T 0 -> 1 | 3.25 | 25.03 | 1.61 | 8.21 | 38.10 | 30.74 | 104 ps | 1.200 V |
| b: 8T 1 -> 0, two-phase | 4.79 | 36.43 | 3.81 | 8.60 | 53.63 | 44.19 | 75 ps | 0.000 V |
| c: 8T 1 -> 0, section 3 only | 4.79 | 18.91 | 2.86 | 7.97 | 34.52 | 25.66 | 75 ps | 0.000 V |
| d0: 6T 1 -> 0 | 3.25 | 25.03 | 1.61 | 8.21 | 38.10 | 30.74 | 75 ps | 0.000 V |

Write times are measured from the 50 % point of the R or WL edge.

Saving of the 8T against the 6T, as a percentage of the 6T figure (negative means the 8T costs more):

| direction | 8T write | drv [`save_*_drv_pct`] | net [`save_*_net_pct`] |
|---|---|---|---|
| write 1 | a | -12.7 % | -17.4 % |
| write 0 | b, two-phase (the array's plan) | -40.8 % | -43.7 % |
| write 0 | c, section-3 mode only | +9.4 % | +16.5 % |

Phase 1 of b: BLB is at 0.035 V at 0.8 ns, against 1.258 V in c [`v_blb_b_0p8ns`, `v_blb_c_0p8ns`]. QB
of the cell rises to at most 0.146 V [`v_qb_b_max_ph1`]. Restoring that BLB costs b 19.1 fJ more than
c [`e_phase1_b_minus_c_drv`].

In write a, the 8T draws 13.1 fJ from VDD against 3.3 fJ for the 6T. P1 conducts against N4 until Q
rises through the series pair P2-P3, and Q crosses 0.6 V 248 ps after R against 104 ps in the 6T. The
8T saves only on precharge: BL is untouched, whereas the 6T's WL partly discharges BL.

### Verdict: holds

Write 1 does not save against the 6T: it costs 12.7 % more (42.9 fJ against 38.1 fJ). Phase 1
discharges the BLB of a cell going from 1 to 0, from 1.2 V to 0.035 V in 300 ps. This adds 19.1 fJ
of restore and turns the 9.4 % saving of a section-3 write 0 into a 40.8 % loss. The smaller
saving of the two directions for the array's plan is -40.8 % in this schematic study.

## Open items

| item | reason |
|---|---|
| a misread at ff 125 C after 500 ns of floating BLB | the sense amplifier and its threshold are not designed |
| leakage of the periphery on BLB (precharge PMOS, write driver, sense input) in RC-2 | not built; the run counts the 7 cells only |
| row-line energy shared over a real row, and the row driver's own load | the array and its row drivers are not built; the drv basis counts only the one cell's gate load at 1.2 V |
| extracted bitline load and wire resistance | extraction of the array does not exist; 10 fF capacitors stand in |
| other corners (ss, mismatch) for RC-3, and a stored 0 in phase 2 | outside the two cases; not run |

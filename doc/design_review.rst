Design review
=============

Each finding below is a fault of the plan shown with its failing case. DR-1 to DR-15 come from the
plan's review record, "Design review of the architecture", whose readers had only the requirements
and the plan. DR-1 to DR-10 are its first round, and DR-11 to DR-15 are its
section "Second round: the word write, self-timed phases and the write energy bench". RC-1 to RC-3
are review cases raised on the plan and the specification by reading, two of them then run as
schematic studies. RC-4 was raised on the design notes by a transient of the whole block. Severity
was set by reading each case against one scale. A case is high when a failed block or a fault would
land green, or when a row could never be met. It is medium when a figure is wrong or a check voids,
and low when it costs run time or compute. Where nothing covers a case yet, the last column says
"open" and names the row of signoff/pending that carries it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - the failing case
     - severity
     - the fix (or the reason for none)
     - the test or run that covers it
   * - DR-1
     - ``.ci/run`` called ``make test``, which ran pytest alone, so a DRC error or a missed read SNM
       would land green.
     - high
     - ``make test`` builds every netlist and layout from source, runs pytest and then the whole
       ``signoff run``, and fails when either fails. It prints signoff/pending last, and
       ``.ci/run`` calls it.
     - covered. Run 2026-12-25 of ``HOME=$(mktemp -d) bash .ci/run`` on a clean clone passed 36
       pytest cases and ended with SIGNOFF OPEN, exit 0. Run 2026-12-25 of ``make test`` on a
       clone whose contact and via cuts were drawn 10 nm under size ended with SIGNOFF FAIL,
       exit 2.
   * - DR-2
     - With wolcellkit installed editable into the venvs, the venv records an absolute path. The
       weak pull-down patch edits the sizing of the fault's copy, but the copy's build imports the
       original code, so read SNM passes and the fault is not caught.
     - high
     - The venvs hold dependencies only and wolcellkit is never installed into them. Every
       generator runs from the project's root as ``PYTHONPATH=src ... -m wolcellkit...`` with
       relative paths.
     - covered. The faults check applies ``tests/faults/r_wl_swapped.patch`` to its copy, rebuilds
       with ``make netlists`` there and sees the swap, so the copy's build imports the copy's
       code.
   * - DR-3
     - Hdl21 writes the same swapped order into the subcircuit and into every instance. LVS matches
       ports by name, so an R/WL swap still passes.
     - high
     - Every ``[[cell]]`` entry of the sign-off configuration gives ``ports`` in the planned order,
       and the fault's patch swaps the two names on the emitted subcircuit line.
     - covered. ``tests/test_netlists.py`` holds each emitted subcircuit line to the planned order.
       The fault r_wl_swapped is caught by ``lvs:sram8t/port_order`` in the faults check of run
       2026-12-25 (``.ci/run``).
   * - DR-4
     - The weak pull-down fault rebuilds the layout. The SNM and N-curve benches probe Q and QB,
       which the sign-off run can reach under a layout fault only when they are labelled in the top
       cell. Without labels the run voids, which is no catch.
     - medium
     - Q and QB carry texts on Metal1 in both cells. The SNM bench forces one storage net at a
       time on the intact cell.
     - ``tests/test_layouts.py::test_storage_nets_are_labelled_on_metal1`` checks the labels of Q
       and QB on Metal1. The faults check of the clean-clone CI run of commit fb8f380 caught the
       weak pull-down fault, which rebuilds both cells' layouts, by ``spec:read_snm`` (0 mV at
       ff, 125 C).
   * - DR-5
     - Only a write of 0 cuts the feedback. A write of 1 is a ratioed write like the 6T's, so a
       bench on the write of 0 with a partial swing prints a saving that the array cannot reach.
     - medium
     - Both directions are measured with the array's own driver and swing, and ``saving_pct`` is
       the smaller saving. The design notes, section 4, set what the bench must count.
     - covered. The wenergy bench writes both directions with the block's own drivers at full swing
       and prints ``saving_pct`` as the smaller saving. In the clean-clone CI run of commit 4d698c0
       (design notes, section 4) the 8T costs 22.5 to 26.6 % more than the 6T writing 1 to 0 and
       39.0 to 45.5 % more writing 0 to 1, so ``saving_pct`` is -39.04 to -45.49 %. A capacitor-only
       case checks the integral against C x vdd x dV in every run (at most 0.388 %).
   * - DR-6
     - About 1,000 PSP transistors at about 27 ms a timepoint take 4 to 9 min a corner. The R-line
       fault reruns all seven corners serially on one core after every other check, which comes
       to 50 to 105 min on 2 cores.
     - low
     - The pattern run is held to at most 2.5 min a corner on one core, with the cycle time taken
       from the slowest corner, a step cap, "c" parasitics and only the compared nodes saved. The
       R-line fault is listed first, and a whole run is timed on two cores under 50 min.
     - open. The pattern row, its bench on the extracted block and the R-line fault are not built
       (brief:block:array8x8, brief:bench:pattern_test, brief:fault:r_line_open). The pattern study
       of the block's schematic with its extracted cells (design notes, section 13, commit 9a0a1c5)
       took 7.7 to 13.5 minutes a corner on one core at the 6.6 ns least period, over the budget.
   * - DR-7
     - With N1 and N5 at minimum and N4 doubled, the read lobe closes (read node near 0.49 V
       against a trip near 0.48 V). Code that reports the surviving lobe passes a failed cell, and
       code that raises voids the row. The fault's build also rebuilt the pitch-matched array.
     - high
     - A closed lobe counts as 0 mV and is printed. Unit tests take one lobe away in both
       orientations. The fault builds only the 8T and 6T cells.
     - ``tests/test_snm.py`` closes one lobe in both orientations and counts 0 mV, and checks
       that the post script prints it. The fault's build is ``make bitcells``. The CI run of
       fb8f380 caught it by ``spec:read_snm``.
   * - DR-8
     - A fault whose target item does not yet pass on the clean copy fails the faults check, and
       the locked pending list has no row for that failure.
     - medium
     - A fault lands in the change where its target item first passes at every corner. Its
       ``brief:fault:`` row stands until then.
     - covered for r_wl_swapped, which landed in the change where LVS of sram8t first passed. Its
       row brief:fault:r_wl_swapped left the pending list with it. The other faults are open and
       their rows stand (brief:fault:read_snm_weak_pulldown, brief:fault:r_line_open,
       brief:fault:poly_active_spacing, brief:fault:sa_guard_ring_removed).
   * - DR-9
     - With a record of a few ns, B·T is near 1 to 5 and the rms estimate spreads by 22 to 50 %. A
       20 % bound then fails in a third of runs or more.
     - medium
     - The record is sized for B·T of at least 100, with a fixed seed and a tolerance of four times
       the spread. This bench is exempt from the few-ns cap.
     - open. The sense amplifier and its noise bench are not built (brief:cell:sa_strongarm,
       brief:bench:sa_noise).
   * - DR-10
     - The kit's ``.spiceinit`` sets no thread count, and ngspice 45 used two cores.
     - low
     - Every ngspice run outside signoff sets ``num_threads=1``.
     - The sizing study's runner puts ``set num_threads=1`` at the head of every control block,
       and ``studies/sizing/test_study.py`` checks it. The review-case decks in
       studies/review_cases set it too. Both run outside CI (``make studies``).
   * - RC-1
     - Nothing says when the block samples SEL, WE and DIN. A user who moves SEL to row 1 just
       after the edge that starts a write of FF to row 0 makes phase 1 raise R on row 1 while every
       BLB is low, so row 1 is overwritten too. A bench that holds its inputs for the whole cycle,
       and a Verilog check on the same vectors, both see 0 errors.
     - high
     - The rising edge of CLK samples SEL, WE and DIN into latches in the block, and the row and
       write drivers take only the latched values. DOUT is latched at the sensing instant and holds
       until the next read. The pattern bench changes its inputs shortly after each edge, and the
       Verilog view models the same edge (design notes, section 3). DR-14 shows that a plain latch
       is not enough.
     - covered in schematic. Edge-triggered flip-flops (sram_dff) take SEL, WE and DIN, and DOUT is
       latched by the read output. The pattern study of the block's schematic with its extracted
       cells changes its inputs 150 ps after each edge and read no bit wrong at tt, 27 C and ss,
       -40 C (design notes, section 13, commit 9a0a1c5). The block's layout, its signoff bench and
       the Verilog view are open (brief:block:array8x8, brief:bench:pattern_test,
       brief:view:verilog).
   * - RC-2
     - The phases may follow the level of CLK. With a 1 MHz clock at ff, 125 C, BLB floats for
       about 500 ns during a read and leaks through the seven unselected N4 devices, and a row held
       in write phase 2 has its feedback cut for as long.
     - high
     - Every phase is timed from the rising edge of CLK by the block's own delay chain. After its
       last phase the block returns to hold and precharges, whatever CLK does. Phase 2 is bounded
       well under the retention time below, and one pattern run uses a slow clock at ff, 125 C
       (design notes, section 3).
     - open: not built yet. Schematic runs in studies/review_cases, run 2026-12-25
       (``make studies``), 10 fF bitlines. At ff, 125 C one off N4 leaks 1.94 nA from BLB into a
       low QB. A floating BLB with seven such cells falls 100 mV in 91 ns and is at 0.945 V after
       500 ns. A stored 1 with W = 0 and WB = 1 is lost 83 to 109 ns after W falls and is not
       restored. At tt, 27 C the droop is 1.6 mV and no cell flips. The case holds. Pending rows
       brief:block:array8x8 and brief:bench:pattern_test. Whether 0.945 V misreads waits for the
       sense threshold (brief:cell:sa_strongarm). Partly covered since: the control's start latch
       is set by the rising edge alone and reset by its own chain, and the control bench finds
       every line back in hold at the end of each cycle at every corner (row control_hold, design
       notes, section 13). The slow-clock run at ff, 125 C is not built.
   * - RC-3
     - Write 1 is a ratioed write like the 6T's and saves nothing. In the array's word write,
       phase 1 raises R on the whole row, so a cell going from 1 to 0 first discharges its
       precharged BLB. A bench driven from the cell's write-0 mode alone keeps R off and never
       counts this.
     - medium
     - The write energy bench budgets the whole word write, row lines included, and runs the
       array's own sequence. ``saving_pct`` is the smaller direction. The write scheme is revised
       before the array is drawn (design notes, section 4), and the revision is DR-11 to DR-13.
     - covered for the one-pulse word write that replaced the two-phase one (DR-11): the wenergy
       bench runs it on the extracted cells, and in the clean-clone CI run of commit 4d698c0 (design
       notes, section 4) the 8T costs more than the 6T in both directions at every corner. The first
       schematic run, in studies/review_cases (run 2026-12-25 of ``make studies``), tt 27 C, 10 fF
       bitlines, NMOS drivers and PMOS precharge of W/L 1.0/0.13 um, restore counted, was of the
       two-phase write. Against the 6T's 38.1 fJ, the 8T write 1 costs 42.9 fJ (12.7 % more). The 8T
       write 0 by the two-phase sequence costs 53.6 fJ (40.8 % more), of which 19.1 fJ restores the
       BLB that phase 1 discharged. By the write-0 mode alone it costs 34.5 fJ (9.4 % less). The
       case holds, and the stretch row write_energy_saving (40 %) is out of reach with the planned
       scheme. Pending row brief:block:array8x8.
   * - RC-4
     - The notes took times from WB rising as times from W falling, implying the block writes
       within 300 ps of W.
     - medium
     - Sections 3, 10 and 13 name each edge.
     - words only; no run.
   * - DR-11
     - Writing zeros first drains BL. Phase A opens WL on the whole row while BL stays high on the
       1-columns, so every cell going from 0 to 1 is read through N3 and N2 until phase B. In the
       review's schematic run at tt, 27 C a floating BL fell to 0.02 V, and the 0-to-1 write cost
       64 to 68 fJ against the 6T's 38.1 fJ (67 to 78 % more).
     - high
     - One write pulse for the word. The feedback is cut, then WL and R rise together with one
       bitline low on each column, and the feedback is restored while the accesses are still
       open. Restoring it after the accesses close failed to write 1 at ss, -40 C in the review's
       run.
     - The write bench runs the one-pulse word write with the restore while the accesses are open.
       In the clean-clone CI run of commit 49f8267 both cells wrote both values at every locked
       corner, and at ss, -40 C the 8T wrote 0 in 175.9 ps and 1 in 108.3 ps from W falling (design
       notes, section 10). A restore after the accesses close, run in studies/write_timing, lost the
       1 at ff and sf but not at ss, -40 C, so the review's failing corner was not reproduced on the
       extracted cells. The wenergy bench runs the same write with transistor-level drivers on a
       word of eight columns, and in the clean-clone CI run of commit 4d698c0 (design notes,
       section 4) the 8T costs 53.36 to 54.23 fJ writing 1 to 0 (22.5 to 26.6 % more than the 6T) and 57.83
       to 62.75 fJ writing 0 to 1 (39.0 to 45.5 % more), against the review's 9 % less and 13 to
       15 % more. Three attempts at the saving are in the design notes, section 4. Still open for the
       block: the pattern test (brief:bench:pattern_test, brief:block:array8x8).
   * - DR-12
     - A write of 0 with the cut has no swing threshold. In the review's schematic runs at ss,
       -40 C, 0.66 V of swing writes in 3.8 ns, 0.78 V in 0.87 ns and a full swing in 0.15 ns. The
       smallest swing that writes is then set by the run length, and the block misses the 300 ps
       write delay row unseen while a full-swing bench passes.
     - high
     - The swing is the smallest at which the block's own write meets the write delay row with
       20 % margin at every corner and sample. The write bench measures at that swing and with
       that driver.
     - covered. studies/write_swing swept the write driver's pulse from 30 to 470 ps at the seven
       locked corners, the eight crossings and 30 samples at tt (commit f814eef, 2026-12-25). Every
       pulse that meets 240 ps takes the bitline to ground, so the swing is full, the fallback. The
       write bench and the wenergy bench both run at full swing, and the write bench meets the row
       with 199.1 ps at ss, 125 C in the clean-clone CI run of commit 4d698c0 (design notes,
       section 4).
   * - DR-13
     - The latches and the delay chain are not row lines (about 160 fJ a cycle for a 47-stage
       chain). Charged whole to one column they swamp the 6T's 38.1 fJ, and left out they make the
       words "every source" false.
     - medium
     - Each figure is split into a column part and a row part, with the row lines divided by 8 for
       both cells. The latches and the chain are printed apart as word energy per bit and left out
       of the saving.
     - partly covered. The wenergy bench prints each figure's column part and row part (the row
       lines and their drivers over 8), the written cell's supply and the bitline part, and the
       clean-clone CI run of commit 4d698c0 (design notes, section 4) gives the row part as 16.2 to
       17.4 fJ for the 8T and 4.8 to 4.9 fJ for the 6T. The flip-flops and the control are drawn
       now (design notes, section 13), but the wenergy bench does not run them, so their energy is
       not printed yet (brief:block:array8x8).
   * - DR-14
     - A latch closed on the rising edge of CLK is transparent again at the falling edge. At a
       2 ns period and 50 % duty CLK falls inside the write at ss, -40 C, and the pattern bench's
       new SEL, WE and DIN reach the drivers.
     - high
     - Edge-triggered flip-flops, or latches held closed by the delay chain until the last phase.
       One pattern run is made at 25 % duty.
     - covered in schematic. The flip-flops are edge-triggered, and the pattern study's runs with
       CLK high 25 % of the 6.6 ns period read no bit wrong at tt, 27 C and ss, -40 C (design notes,
       section 13, commit 9a0a1c5).
   * - DR-15
     - A 500 ns clock period is 1,000 ns of the whole block, about 50,000 timepoints at a 20 ps
       step cap, which comes to near 22 minutes on one core.
     - low
     - The slow-clock run idles 200 ns, twice the 109 ns failure it must expose. Its 0.5 ns step cap
       is checked once against 20 ps outside CI, and its measured time goes into the plan's
       section 11.
     - open: not built yet. The array's recorded two-core timing will cover it
       (brief:block:array8x8, brief:bench:pattern_test).

Review of the cell benches
--------------------------

CR-1 to CR-4 are faults of the project's own cell benches, found by reading the N-curve, write,
read and leakage benches and replaying crafted inputs through their post scripts on the clean-clone
CI run of commit b89a4f1. The plan's review record lists them in its section "Review of the cell
benches". Severity follows the scale above.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 30 29

   * - id
     - the failing case
     - severity
     - the fix (or the reason for none)
     - the test or run that covers it
   * - CR-1
     - The leakage post script added the currents of VDD, BL and BLB only. In hold W sits at vdd
       and drives N5's gate, so for a stored 1 at tt, 27 C the 8T drew 22.09 pA more from W than
       it printed (66.74 pA against the 44.66 pA printed), and leaked 2.13 times as much as the 6T,
       not 1.42. With W drawing 2 nA the script still printed 0.044655 nA and exited 0, so
       hold_leakage passed.
     - high
     - The 8T's ``ileak_q1_na``, ``ileak_q0_na`` and ``ileak_na`` count every line held at vdd
       (VDD, BL, BLB and W). WB, WL and R, at 0 V, are printed apart and not added. The 6T counts
       its supply and both bitlines. A missing W column fails the post script. The lone-device
       full sum of studies/leakage counts W as well.
     - covered by ``test_w_drawing_2_na_fails_the_row``,
       ``test_worse_stored_value_follows_w_in_both_orders``, ``test_post_without_a_w_column`` and
       ``test_full_sum_meets_the_cell_within_10_fa`` in tests/test_leakage.py. The clean-clone CI
       run of commit 61c63fe gives 66.74 pA at tt, 27 C, and ``make -C studies/leakage`` at
       commit 72cc20b puts the full sum within 0.01 pA of it.
   * - CR-2
     - The write post script printed ngspice's own ``meas`` of the four delays beside its own, but
       never compared them. A log whose ``meas_delay0`` lay 200 ps from the post script's delay
       still exited 0.
     - medium
     - A gap above 1 ps between the post script's delay and ngspice's ``meas`` of it voids the
       run (exit 1), with both values named, and no delay is printed.
     - covered by ``test_cross_check_just_past_its_limit`` in tests/test_delay.py (0.5 ps passes,
       1.5 ps and 50 ps fail, in both signs and on two of the four delays). In the clean-clone CI
       run of commit 61c63fe the largest gap was 0.001 ps at every corner.
   * - CR-3
     - The write's 90 % point was the first crossing of the level after the trigger. A slow write
       of 0 whose QB the restoring W lifts through 1.08 V at 574 ps, and which sags back and
       crosses for good at 614 ps, printed 274 ps for a 314 ps write that fails write_delay.
       ngspice's ``meas`` did the same, so the cross-check could not see it.
     - high
     - The 90 % point is QB's last crossing of the level inside the write's window, in the post
       script and in the deck's ``meas``, and ``restore_slack_ps`` (QB's 90 % point to W's return,
       the lesser of the two writes) is printed at every corner. Timed that way, the write of 1
       with W and WB returning together on 20 ps edges was kicked back through its level by W's
       return at six of the seven corners and read 280.7 to 294.4 ps, and 302.6 ps at ss, -40 C
       and 1.08 V. The timing was mended: W returns 100 ps after WB on a 100 ps edge. That
       crossing stays as the project's row write_delay_low_supply.
     - covered by ``test_target_that_dips_back_through_its_level_is_timed_at_its_last_crossing``
       (the case above, timed at 314 ps),
       ``test_falling_target_kicked_back_after_its_edge_is_timed_at_its_return``,
       ``test_last_crossing_takes_only_the_window`` and the restore slack's tests in
       tests/test_delay.py. The clean-clone CI run of commit 61c63fe meets write_delay with 199.1 ps
       at ss, 125 C and write_delay_low_supply with 232.5 ps. The trials of W's return are in
       studies/write_timing, section "W's return".
   * - CR-4
     - The 8T's N-curve was taken at QB alone, with R open. The 8T is not symmetric (P3 in series
       in Q's pull-up, N5 in series in QB's pull-down, WL on Q and R on QB), so a write trip below
       200 mV at Q would leave write_trip met.
     - high
     - The ncurve bench takes the 8T's N-curve at QB with R open and at Q with WL open, both in
       read (W = vdd, WB = 0), and the 6T's at both nodes. write_trip judges ``wtv_mv``, the
       smaller WTV of the two nodes, and SVNM, SINM and WTI are printed the same way. A node
       whose curve crosses zero fewer than three times leaves its figures and the cell's worse
       figures unprinted, so the row fails. The 6T's two nodes must agree within 5 % (the
       project's row ncurve_6t_sides), as a check of the bench. The 8T's curves with the feedback
       cut are taken at both nodes as well.
     - covered. ``tests/test_ncurve.py`` picks the smaller of each figure with either node the
       smaller, holds a WTV of 199 mV at either node to a failing ``wtv_mv``, takes the 6T's
       nodes 4.9 % and 5.1 % apart, fails on a missing or garbled file of any curve, and reads
       the deck's wiring of every curve. The clean-clone CI run of commit 61c63fe meets
       write_trip with 636.9 mV at ff, -40 C, set by QB at every corner, and ncurve_6t_sides with
       0 % at every corner.

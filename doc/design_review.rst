Design review cases on the plan
===============================

Cases raised in a second review of the plan (the architecture) and the specification, found by
reading. Each entry says what fails, the rule that now stands in the project's design notes
(docs/design.md), what was run, and where the case stays open. The parts they concern, the 8x8 block
and the write energy bench, are not built yet; their pending rows carry the cases.

.. list-table::
   :header-rows: 1
   :widths: 6 22 30 22 20

   * - case
     - failure
     - rule now in the design notes
     - run
     - state
   * - 1
     - Nothing says when the block samples SEL, WE and DIN. A user who moves SEL to row 1 just after
       the edge that starts a write of FF to row 0 makes phase 1 raise R on row 1 while every BLB is
       low, so row 1 is overwritten too. A bench that holds its inputs for the whole cycle, and a
       Verilog check on the same vectors, both see 0 errors.
     - The rising edge of CLK samples SEL, WE and DIN into latches in the block; the row and write
       drivers take only the latched values; DOUT is latched at the sensing instant and holds until
       the next read. The pattern bench changes its inputs shortly after each edge. The Verilog view
       models the same edge (docs/design.md, section 3).
     - None: the case needs the block. It follows from the plan's write sequence (architecture,
       section 7) by reading.
     - Not built yet. Rows brief:block:array8x8, brief:bench:pattern_test and brief:view:verilog.
   * - 2
     - The phases may follow the level of CLK. With a 1 MHz clock at ff, 125 C, BLB floats for about
       500 ns during a read and leaks through the seven unselected N4 devices; a row held in write
       phase 2 has its feedback cut for as long.
     - Every phase is timed from the rising edge of CLK by the block's own delay chain; after its last
       phase the block returns to hold and precharges whatever CLK does. Phase 2 is bounded well
       under the retention time below. One pattern run uses a slow clock at ff, 125 C
       (docs/design.md, section 3).
     - Schematic, studies/review_cases, run 2026-12-25 (``make studies``), 10 fF bitlines. At ff,
       125 C one off N4 leaks 1.94 nA from BLB into a low QB; a floating BLB with seven such cells
       falls 100 mV in 91 ns and is at 0.945 V after 500 ns. A stored 1 with W = 0 and WB = 1 is lost
       83 to 109 ns after W falls and is not restored. At tt, 27 C the droop is 1.6 mV and no cell
       flips.
     - Not built yet. The case holds. Rows brief:block:array8x8 and brief:bench:pattern_test. Whether
       0.945 V misreads waits for the sense threshold (brief:cell:sa_strongarm).
   * - 3
     - Write 1 is a ratioed write like the 6T's and saves nothing. In the array's word write, phase 1
       raises R on the whole row, so a cell going from 1 to 0 first discharges its precharged BLB. A
       bench driven from the cell's write-0 mode alone keeps R off and never counts this.
     - The write energy bench budgets the whole two-phase word write, row lines included, and runs
       the array's own sequence; ``saving_pct`` is the smaller direction. The write scheme is to be
       revised before the array is drawn (docs/design.md, section 4).
     - Schematic, studies/review_cases, run 2026-12-25, tt 27 C, 10 fF bitlines, NMOS drivers and
       PMOS precharge of W/L 1.0/0.13 um, restore counted. Against the 6T's 38.1 fJ: 8T write 1 costs
       42.9 fJ (12.7 % more); 8T write 0 by the two-phase sequence costs 53.6 fJ (40.8 % more), of
       which 19.1 fJ restores the BLB that phase 1 discharged; by the write-0 mode alone it costs
       34.5 fJ (9.4 % less).
     - Not built yet. The case holds; the stretch row write_energy_saving (40 %) is out of reach
       with the planned scheme. Rows brief:bench:write_energy and brief:block:array8x8.

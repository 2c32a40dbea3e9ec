# wolcellkit: design notes

This file records the design decisions taken in the project and the figures that back them. Every
figure names the run that made it.

## 1. The 8T feedback-cut cell: wiring

The cell is the eight-transistor cell of "Low Power High Performance SRAM cell" (Prabhu and
Ramanathan, 2015), section "Proposed circuit description". The project wires it as the plan's
section 3 ("The 8T feedback-cut cell") sets out. Ports, in this order: `BL BLB WL R W WB VDD VSS`.

| device | type | drain - gate - source | W (um) | role |
|---|---|---|---|---|
| P2 | sg13_lv_pmos | a - QB - VDD | 0.15 | pull-up of Q, in series with P3 |
| P3 | sg13_lv_pmos | Q - WB - a | 0.30 | feedback cut, PMOS half |
| N2 | sg13_lv_nmos | Q - QB - VSS | 0.50 | pull-down of Q |
| P1 | sg13_lv_pmos | QB - Q - VDD | 0.15 | pull-up of QB |
| N5 | sg13_lv_nmos | QB - W - b | 0.80 | feedback cut, NMOS half |
| N1 | sg13_lv_nmos | b - Q - VSS | 0.80 | pull-down of QB, in series with N5 |
| N3 | sg13_lv_nmos | BL - WL - Q | 0.30 | access for writing 0 |
| N4 | sg13_lv_nmos | BLB - R - QB | 0.30 | access for writing 1 and for reading |

All lengths are 0.13 um. The sizes are the plan's starting sizes, held in `wolcellkit.sizing`; both
the netlist and the layout read them from there and from nowhere else.

The decision and its reasons:

- Writing 0 turns P3 and N5 off together (W = 0, WB = 1). Q then falls through N3 and QB rises
  through P1 with no device fighting either node, as the paper's section "Proposed circuit
  description" describes for write 0.
- Writing 1 keeps both cut devices on. It is a ratioed write of QB through N4 against P1, like a 6T
  write. This too follows the paper's text: write 1 with P3 and N5 on, through R.
- The read path of a stored 1 (QB = 0) is N4, N5 and N1, as in the paper's Figure 3a.
- The paper lists P3 in the read path of a stored 0 (N4, P3 and N2, its Figure 3b). That places a
  PMOS in a pull-down, which passes a weak 0. With P3 in series with N2 between Q and VSS, Q holds
  its 0 at 161 to 253 mV over tt, ss and ff at -40 C and 125 C, the hold SNM is 84 to 194 mV, and a
  read current into Q's side (WL high, BL at vdd) flips the cell at all six corners. The project
  therefore puts P3 in Q's pull-up (P2 and P3 in series to VDD), so Q's pull-down N2 is a plain NMOS.
- A wiring with both accesses on Q writes 1 by pulling Q up through an NMOS. With the feedback on it
  never writes, because N4 loses to N2 (Q reaches 111 to 170 mV). With N5 moved into Q's pull-down
  and the feedback cut, Q reaches only 592 mV at ss, -40 C while R is high, and at the other corners
  it crosses vdd/2 183 to 768 ps after R, against 117 to 214 ps for the cell as built. The cell
  therefore keeps N4 on QB.

The figures of the last two points come from `make studies` at commit d2064f5 (schematic, ideal
sources, the starting widths), and studies/sizing/README.md gives the set-up and the tables. The
same study sweeps the sizes over the seven corners and keeps the starting sizes of both cells:
the 8T holds 401 mV hold and 198 mV read SNM at its worst corner (ff, 125 C), at least 32 % above
the rows.

The 6T reference `sram6t` (ports `BL BLB WL VDD VSS`) is the textbook cell: pull-ups 0.15 um,
pull-downs 0.50 um, accesses 0.30 um, all L 0.13 um.

## 2. Layouts

Both cells are drawn with klayout.db (`src/wolcellkit/layout/cells/`) under the kit's ordinary
logic rules. No SRAM-only rule, kit cell or PCell is used. Every rule value and layer number is read
from the kit's own rule table and layer table by `wolcellkit.kit`.

Each cell is one NMOS chain and one PMOS chain running along the bitlines, drawn lying down by the
`chain` primitive (section 6) and turned a quarter at the end. In the finished cell the bitlines
run up the cell, the row lines across it, VDD on the left edge and VSS on the right.

    8T   NMOS   BL |N3 WL| Q |N2 QB| VSS |N1 Q| b |N5 W| QB |N4 R| BLB
         PMOS         Q |P3 WB| a |P2 QB| VDD |P1 Q| QB      ntap
    6T   NMOS   BL |AX1 WL| Q |PD1 QB| VSS |PD2 Q| QB |AX2 WL| BLB
         PMOS             Q |PU1 QB| VDD |PU2 Q| QB   ntap

The shared gates of Q and QB run straight from one chain to the other. Q and QB cross in the gap
between the wells on two Metal1 runs, each ending on the other net's gate contact.

| part | how it is drawn |
|---|---|
| devices | one chain per kind. A gate next to a contact is a contact pitch away, or further where its device is narrower than the contact's diffusion (Gat.d). Gates with shared diffusion and no contact are Gat.b apart, or Act.c and Gat.d apart where their widths differ. |
| supplies | VDD and VSS rails on Metal1 centred on the cell's side edges. Each cell carries its own substrate tie (under N2 in the 8T, under the VSS column in the 6T) and its own n-well tie past the PMOS chain's end, so a lone cell meets the latch-up rules LU.a and LU.b. |
| bitlines | BL and BLB on Metal2 up the cell. The BL and BLB contacts sit on the cell's top and bottom edges. |
| row lines | WL, R, W and WB (the 6T: WL) on Metal3 across the cell. Each is reached from its gate contact by a Via1, a Metal2 stub and a Via2. In the 6T one Metal2 strap joins both word-line contacts. |
| labels | every port as a pin shape and a text on its metal. Q and QB are texts on their Metal1 runs. |
| abutment | one box on the kit's boundary layer, which the tiler steps by |

### Shared edges

The tiler (section 6) mirrors every other row and column, so each edge meets the same edge of its
neighbour. Every shape that crosses an edge is symmetric about it, and a neighbour's overhang lands
on the cell's own shapes. The tiler checks this on every edge of both cells, and so do the tests.

| edge | neighbour | what merges there |
|---|---|---|
| top and bottom | the same column, the next row | the BL and BLB contacts with their diffusion, Metal1 and Via1, the bitlines, and the n-well (at the top in both cells, at the bottom too in the 8T, with its pSD) |
| left (VDD) | the next column, the same row | the VDD rail, the n-well (which the 6T's passes under the rail) and the row lines |
| right (VSS) | the next column, the same row | the VSS rail, the substrate tie's pSD (and in the 6T its diffusion) and the row lines |

### Areas

| cell | lone cell, width x height | lone area | abutment box | 2 x 2 tile | tile area per bit |
|---|---|---|---|---|---|
| sram8t | 3.280 x 2.940 um | 9.643 um2 | 3.120 x 2.585 um, 8.065 um2 | 6.400 x 5.580 um, 35.712 um2 | 8.928 um2 |
| sram6t | 2.830 x 2.685 um | 7.599 um2 | 2.670 x 2.385 um, 6.368 um2 | 5.500 x 5.070 um, 27.885 um2 | 6.971 um2 |

The lone and tile areas are signoff's figures `CELL.area_um2`, the bounding box of all that is
drawn, ties and overhangs included, and the area per bit is the tile's area over four. Widths and
heights are those that `make layouts` printed. The abutment boxes are the boxes on the boundary
layer of the same layouts, as `wolcellkit.layout.tiler.abutment_box` reads them. In a large array
each bit takes its abutment box. The stretch row cell_area (sram8t.area_um2 at most
10 um2) is met. All figures in this section are from the clean-clone CI run
(`HOME=$(mktemp -d) bash .ci/run`) of commit 59c3c1f, 2026-12-25, signoff 1.6c. That run passed DRC, LVS (port order included) and extraction for both cells and both tiles, and its
specification check printed `stretch row cell_area, met: 9.6432 um2`. Its report.json gives the
extracted wiring capacitance as 5.59 fF for sram8t and 3.22 fF for sram6t.

### Attempts at the 8T's area

| attempt | what changed | sram8t.area_um2 | run |
|---|---|---|---|
| 1 | first drawing: one NMOS and one PMOS strip across the cell, every gate at a contacted pitch, full-width rails and ties in each cell, bitlines at the cell's sides clear of the edge, storage lines stacked above the NMOS strip | 16.382 um2 | clean-clone CI run of a8982f7, 2026-12-25 |
| 2 | the chains run along the bitlines, with the bitline contacts and rails shared on the mirrored edges. Gates use the smallest pitch that each pair of devices allows, and the row-line contacts are tucked under the NMOS chain. | 9.643 um2 | clean-clone CI run of 59c3c1f, 2026-12-25 |

What still holds the 8T up, along the bitlines (2.585 um): the PMOS chain must start Act.b/2 from
the edge. Its P3 sits Act.c and Gat.d from P2 because their widths differ (0.30 and 0.15 um), and
P2 and P1 sit a widened contact pitch apart. That places N2, and so the whole NMOS chain, 0.175 um
further along than the NMOS chain alone would need. Across (3.120 um): N1 and N5 are 0.80 um wide,
the gap between the chains holds two Metal1 runs and the NMOS-to-PMOS well spacing (NW.c + NW.d,
0.62 um), and the WB contact and the VDD rail sit above the PMOS chain. The sizes are the plan's
first ones. The sizing study (studies/sizing) kept them, and the energy study of section 4 kept
them again. Its row with q_trip 0.3, where P2 and P3 are both 0.30 um, draws the lone 8T in
9.25 um2, but that drawing breaks Gat.b and M1.b (section 4, "Sizes").

## 3. The 8x8 block: when inputs are sampled, and how phases are timed

These rules bind the 8x8 block (`sram8t_array8x8`, pending row brief:block:array8x8) and its pattern
bench (brief:bench:pattern_test). They answer review cases RC-1 and RC-2 of the design review, and
section 13 gives the cells that keep them.

| rule | reason |
|---|---|
| The rising edge of CLK samples SEL[7:0], WE and DIN[7:0] into edge-triggered flip-flops inside the block. The row drivers and write drivers take only the stored values. | A user who changes SEL just after the edge must not move a write already under way to another row. |
| Every phase of a read and of a write is timed from the rising edge of CLK by the block's own delay chain, not by the level of CLK. After its last phase the block returns to hold (W = 1, WB = 0, WL = R = 0) and precharges BL and BLB, whatever CLK does. | A slow or stopped clock must not leave BLB floating or a row's feedback cut. |
| DOUT[7:0] is latched at the sensing instant and holds until the next read. | DOUT must not follow a bitline that leaks or is precharged. |
| The cut of a write (W = 0, WB = 1) is self-timed by the control's chain: WB returns 423.2 to 855.8 ps and W 630.3 to 1253.2 ps after the later of W falling and WB rising on the selected row, from ff, -40 C to ss, 125 C (sums of the control rows lead, restore and wlag, CI run of commit a769d63, section 13). | With both cut devices off, a stored 1 on the row is held by charge alone: lost 83 ns after W falls at ff, 125 C (section 5). |
| The pattern bench changes SEL, WE and DIN shortly after each rising edge, and one run uses a slow clock at ff, 125 C for one write and one read. | A bench that holds its inputs for the whole cycle cannot see a sampling fault. |

The behavioural Verilog view (brief:view:verilog) models the same edge and the same DOUT hold.

## 4. Write energy

The write energy bench (`benches/wenergy.sp`) writes one word of eight columns in the block's
one-pulse word write (section 10) and integrates the energy of every source over each write. It
runs the 8T and the 6T side by side in the same arrangement, on the extracted cells, and prints
both directions for both cells. The stretch row write_energy_saving holds `saving_pct`, the
smaller of the two directions' savings against the 6T (design review DR-5).

### Arrangement

Column 0 carries all eight rows: the written cell in row 0 and seven cells in hold storing
1 0 1 0 1 0 1. Columns 1 to 7 carry the written row only and take the same value as column 0, so
every row line is loaded by eight extracted cells. The first write flips every cell of the word
from 1 to 0 with BL driven low, and the second flips it back with BLB driven low. The 6T word is
built the same way, with WL in place of the four row lines. Every driver is at transistor level,
and ideal sources appear only as the drivers' inputs and supplies. The hold rows' lines stand on
their rails.

| driver | devices (W in um, L 0.13 um) | input |
|---|---|---|
| row line WB, WL, R (8T) | two inverters, 0.15/0.30 then 0.5/1.0 (NMOS/PMOS) | ideal, 20 ps edges |
| row line W (8T) | two inverters, 0.3/0.6 then 1.0/1.0 | ideal, 20 ps edges |
| word line WL (6T) | two inverters, 0.3/0.6 then 1.0/2.0, for twice the 8T's WL load | ideal, 20 ps edges |
| precharge, each bitline | PMOS 1.0, gate driven by an inverter 0.3/0.3 | ideal, active high |
| write driver, each bitline | NMOS 1.0, gate driven by an inverter 0.3/0.6 | ideal, active low |

The timing is the write bench's (section 10) at the inputs. W's input returns 100 ps after WB's,
and the W line, the heaviest row line, returns on an edge of about 100 ps at tt. The precharge comes
back 200 ps after the row inputs fall, against the write bench's 20 ps, because the row drivers
keep WL and R open up to 174 ps past their inputs (ss, -40 C).

### What is counted

Each write's window opens 100 ps before the driven bitline's precharge turns off. It closes when
both bitlines of column 0 are back within 1 % of vdd. Energy from each source is integrated over
the window and split into parts.

| part | sources |
|---|---|
| column part | column 0's written cell, its seven hold cells, the precharge devices and their gate drivers, the write drivers, and their ideal inputs |
| row part | the four row drivers of the 8T (the 6T: one), their inputs, divided by the eight bits of the word |
| cell supply | the written cell's own VDD alone |
| bitline part | the precharge devices' supply of column 0 |

A figure per bit is the column part plus the row part. The block's input latches and delay chain
are not in the bench, since they are not drawn yet (brief:block:array8x8). A 6T block would need
them alike, so they are left out of the saving.

### Second methods

Two checks run in every run of the bench, each a row of the project's configuration.

| check | method | limit | row |
|---|---|---|---|
| energy integral | a 500 fF capacitor charged from 0 V through the precharge device alone, over the whole run; the supply's energy against C x vdd x dV with dV from the same run | 1 % | wenergy_capacitor_check |
| bitline part | each bitline's capacitance from a 25 uA sink after both writes (its fall from 95 % to 5 % of vdd); the bitline part of each write against C_BL x vdd x dV, dV from vdd to the line's least voltage in the window | 10 % | wenergy_bitline_check |

The bitline part reads 3.3 to 8.6 % above the hand value. Most of the excess is the precharge
device's own channel and overlap charge. At turn-off it lifts the bitlines by up to 0.10 V (tt,
27 C), and the write driver then dumps that charge. A 0.5/1.0 um gate driver on the precharge
device lifted them by 0.12 V and gave 10.66 % at ff, 125 C (hand runs of the deck of commit
71ace43 with that gate driver put back, 2026-12-25). The 0.3/0.3 um driver both passes the check and
saves about 5 fJ a write in either cell. The capacitor ends at 1.18 V, so its check covers 99 % of
a full charge.

### Results

Results on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of
commit 4d698c0, 2026-12-25, signoff 1.6c. Energies are per bit and per flip, at full swing.

| corner | 8T, 1 to 0 | 8T, 0 to 1 | 6T, 1 to 0 | 6T, 0 to 1 | saving, 1 to 0 | saving, 0 to 1 | saving_pct |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 53.53 fJ | 59.59 fJ | 42.86 fJ | 42.05 fJ | -24.91 % | -41.72 % | -41.72 % |
| tt, -40 C | 53.53 fJ | 59.71 fJ | 42.89 fJ | 42.11 fJ | -24.81 % | -41.81 % | -41.81 % |
| tt, 125 C | 53.81 fJ | 59.95 fJ | 43.19 fJ | 42.39 fJ | -24.57 % | -41.45 % | -41.45 % |
| ss, -40 C | 53.36 fJ | 57.83 fJ | 42.16 fJ | 41.49 fJ | -26.58 % | -39.39 % | -39.39 % |
| ss, 125 C | 53.50 fJ | 57.98 fJ | 42.38 fJ | 41.70 fJ | -26.25 % | -39.04 % | -39.04 % |
| ff, -40 C | 53.71 fJ | 62.09 fJ | 43.60 fJ | 42.68 fJ | -23.17 % | -45.49 % | -45.49 % |
| ff, 125 C | 54.23 fJ | 62.75 fJ | 44.27 fJ | 43.32 fJ | -22.49 % | -44.84 % | -44.84 % |

The 8T costs more than the 6T in both directions at every corner. The stretch row
write_energy_saving (at least 40 %) is missed by 85.49 points at its worst corner (ff, -40 C).
Both second methods hold at every corner of the same run.

| corner | capacitor check | bitline check | BL / BLB, 8T | BL / BLB, 6T |
|---|---|---|---|---|
| tt, 27 C | 0.374 % | 7.91 % | 8.02 / 7.20 fF | 7.23 / 6.92 fF |
| tt, -40 C | 0.374 % | 7.87 % | 7.98 / 7.17 fF | 7.20 / 6.88 fF |
| tt, 125 C | 0.375 % | 8.20 % | 8.09 / 7.26 fF | 7.30 / 7.00 fF |
| ss, -40 C | 0.361 % | 7.37 % | 8.09 / 7.26 fF | 7.30 / 7.00 fF |
| ss, 125 C | 0.366 % | 7.64 % | 8.21 / 7.36 fF | 7.42 / 7.13 fF |
| ff, -40 C | 0.388 % | 8.44 % | 7.87 / 7.08 fF | 7.10 / 6.76 fF |
| ff, 125 C | 0.388 % | 8.57 % | 7.97 / 7.16 fF | 7.19 / 6.87 fF |

The sinks drain BL and BLB together, so their capacitance leaves out the coupling between the two
bitlines (0.66 fF a cell in the 8T's extraction). That coupling moves no net charge from the
precharge supply, which restores both lines, so the sink's figure is the one that the energy
needs. The write bench's stand-in loads (studies/loads, 10.4 fF on the 8T's BL for seven rows) are
measured against the other bitline held at vdd and include the coupling, which suits a delay bench.

### Where the energy goes

The parts at tt, 27 C and at the worst corner, ff, -40 C, from the same run (fJ):

| part | 8T, 1 to 0 | 8T, 0 to 1 | 6T, 1 to 0 | 6T, 0 to 1 |
|---|---|---|---|---|
| column part, tt | 37.18 | 42.31 | 37.98 | 37.20 |
| of which the written cell's supply | 3.58 | 8.67 | 5.59 | 5.52 |
| of which the bitline part | 19.14 | 19.09 | 17.91 | 17.21 |
| row part per bit, tt | 16.36 | 17.29 | 4.88 | 4.85 |
| total, tt | 53.53 | 59.59 | 42.86 | 42.05 |
| column part, ff, -40 C | 37.47 | 44.88 | 38.71 | 37.79 |
| of which the written cell's supply | 3.79 | 11.31 | 6.31 | 6.10 |
| of which the bitline part | 18.90 | 18.70 | 17.60 | 16.89 |
| row part per bit, ff, -40 C | 16.24 | 17.21 | 4.89 | 4.89 |
| total, ff, -40 C | 53.71 | 62.09 | 43.60 | 42.68 |

Each row line of the word, driver and input included, at tt (fJ a word, 1 to 0 / 0 to 1): W 41.24
/ 49.00, R 37.08 / 42.30, WL 31.66 / 28.31, WB 20.89 / 18.69, against the 6T's WL at 39.03 /
38.80.

- Writing 1 to 0, the column parts of the two cells are equal within 0.8 fJ. The cut lets Q fall
  with no fight, so the 8T's own supply delivers 2 fJ less than the 6T's, but the bitline still
  swings fully and the precharge restores it. The row part, 11.5 fJ more than the 6T's, makes up
  the whole difference of 10.7 fJ.
- Writing 0 to 1 is a ratioed write in both cells, and the 8T adds 5.1 fJ in the column. BL, the
  undriven line, falls to 0.44 V in the 8T against 0.55 V in the 6T, because Q cannot rise through
  P3 while WB holds it off, and the cell's supply recharges BL through N3 once WB returns (8.67 fJ
  against 5.52 fJ at tt).
- The row part is four lines against one. Each 8T line costs half to all of what the 6T's WL
  costs, though the WL drives twice the gates, because the lines run side by side on Metal3 across the cell (1.23 to 1.26 fF
  of wiring a cell each) and W falls beside R as R rises (0.74 fF a cell between them), which
  doubles their coupling. W alone, with N5's 0.80 um gate, costs more than the 6T's WL.
- The 6T's whole write costs 42 to 44 fJ. A 40 % saving needs the 8T at 25 to 27 fJ, which is
  less than its column part at zero bitline swing (the precharge and driver gates, 14.5 fJ at tt)
  plus its row part (16.4 fJ). The row is out of reach of the cell's sizes and the write's swing,
  and would need fewer row lines.

"Low Power High Performance SRAM cell" (section "Simulation results and discussions", Table 1)
gives the write power of the proposed cell as 6.940 uW (0 to 1) and 6.847 uW (1 to 0) against
30.699 and 30.695 uW for its 6T, 77.4 % and 77.7 % less. Those figures are for the cells alone in
another process, as power with no stated cycle, and are given for context only. The closest basis
here is the written cell's supply alone, where the 8T draws 36 % less than the 6T writing 1 to 0 and
57 % more writing 0 to 1 at tt.

### Write swing

The swing is full at both cells, the fallback of the design review's rule (DR-12), and the write
bench and the energy bench run with the driver on for the whole access (470 ps). At full swing the
write bench gives 199.1 ps at ss, 125 C, 40.9 ps under the 240 ps aim and 100.9 ps under the row's
300 ps, and 232.5 ps at ss, -40 C and 1.08 V (clean-clone CI run of 4d698c0). studies/write_swing
swept the driver's pulse from 30 to 470 ps at the seven locked corners, the eight crossings and 30
samples at tt (commit f814eef, 2026-12-25, signoff 1.6c). Every pulse that meets 240 ps at every
locked corner takes the driven bitline to ground, because the 1.0 um driver empties a bitline in
well under 120 ps. The shortest such pulse is 120 ps for the 8T (199.5 ps at ss, 125 C, 40.5 ps
under 240 ps and 100.5 ps under the row's 300 ps; all 30 samples met, worst 153.0 ps) and 80 ps for
the 6T (211.3 ps). A smaller swing comes only with a pulse at which the write misses. A shorter
pulse is not adopted, because it changes the drive and not the swing, it misses at three crossings
below 140 ps, and in the energy bench of commit 71ace43 the row drivers brought R to the cell 129
to 194 ps after the driver's input, so a 120 ps pulse ended before R opened and the 8T's write 1 did not flip at
ff, 125 C.

### Sizes

The sizes are kept (8t_06, section 1). studies/sizing/energy drew 13 candidates with the layout
generator, checked them with signoff's DRC and LVS and ran every bench on the extracted cell, at
commit f315f53, 2026-12-25, signoff 1.6c. Every row of the current sizes holds with at least 22 %
margin at its worst corner: write delay at 1.08 V 232.5 ps (ss, -40 C), read SNM 197.9 mV and hold
SNM 401.1 mV (ff, 125 C), write delay 199.1 ps (ss, 125 C), write trip 636.9 mV, read current
54.42 uA and hold leakage 0.0667 nA. The lone 8T is 9.64 um2 and the 6T 7.60 um2.

| candidate | change | area | saving_pct, worst corner | why not chosen |
|---|---|---|---|---|
| 8t_06 | none | 9.64 um2 | -45.5 % | chosen |
| q25, q29 | q_trip 0.25, 0.29 | 9.64 um2 | -45.8, -46.0 % | no saving |
| 8t_08 | q_trip 0.3 (P2 = P3) | 9.25 um2 | -44.9 % | Gat.b and M1.b errors in the drawing |
| n5_n1wide | N5 0.60 um, N1 1.20 um | 11.26 um2 | -45.1 % | area |
| n5_q20 | N5 0.60 um, N1 0.80 um | 10.04 um2 | -41.0 % | area over the cell_area row |
| n5n1_70 | N1 = N5 = 0.70 um | 9.64 um2 | -44.1 % | read SNM margin 21 %, 1.4 points of saving |

A higher trip of Q's inverter does not lower the energy, because WB holds P3 off for the first
250 ps and the cell flips inside that time. A narrower N5 saves most when N1 and N5 differ in
width, and the study traces that to the W and R tracks standing further apart in the taller cell
rather than to N5's gate. A weaker P1 needs a longer gate than the kit's minimum width allows at
0.15 um, and neither `Sram8tSizing` nor the layout draws a gate length per device. With P2 as wide
as P3 the generator draws the 8T with Gat.b and M1.b errors, which tests/misses.md lists. The area
of 9.25 um2 that the schematic sweep gave for that sizing (section 2) is the area of that failing
drawing.

### Attempts

The stretch row stays unmet after these attempts. Each figure is `saving_pct` at its worst corner
of the seven.

| attempt | what changed | saving_pct | run |
|---|---|---|---|
| as built | the one-pulse word write at full swing, sizes 8t_06 | -45.49 % (ff, -40 C) | clean-clone CI run of 4d698c0 |
| 1, swing | the write driver's pulse cut to 120 ps (8T) and 80 ps (6T) | -37.57 % at tt, with the 8T's write 1 failing at ff, 125 C; the swing stays full | studies/write_swing, f814eef (bench of 71ace43) |
| 2, sizes | 13 candidates; the best that passes, N5 0.60 um (n5_q20) | -41.0 % (ff, -40 C), 10.04 um2 | studies/sizing/energy, f315f53 |
| 3a, sequence | WB left low through the write, so only N5 is cut | -28.02 % (ss, -40 C) | `signoff sim signoff/wolcellkit.toml wenergy --at wbcut=0`, 60d6061 |
| 3b, sequence | the undriven bitline's precharge held on through the write | -43.40 % (ff, -40 C) | `signoff sim signoff/wolcellkit.toml wenergy --at held=1`, 60d6061 |

Attempt 3a keeps P3 on, so Q rises with QB's fall when writing 1, BL falls to 0.55 V as in the 6T,
and the WB line no longer switches. The write bench meets write_delay with it (202.5 ps at
ss, 125 C, and 235.7 ps at ss, -40 C and 1.08 V, `signoff sim signoff/wolcellkit.toml write --at
wbcut=0` at 60d6061, 2026-12-25). It is the best figure reached, still 68 points short, and it is
not adopted, because it changes the cell's modes (section 1) and leaves P3 without a function,
which the design review must see first. Attempt 3b saves 0.8 to 1.7 fJ a write in both cells at tt (8T 52.78 / 57.86 fJ,
6T 42.09 / 40.81 fJ) and moves `saving_pct` by 2.1 points at its worst corner. Its bitline check
fails by design, because the held line draws the cell's current from the precharge without
falling.

## 5. Schematic study of the review cases

`make studies` runs the decks in studies/review_cases on the emitted netlists (schematic, no
extraction, 10 fF capacitors standing in for bitline load). Every figure here is from run
2026-12-25 of `make studies`; studies/review_cases/README.md gives the set-up and every figure.

| figure | conditions | value |
|---|---|---|
| off current of one N4, BLB at 1.2 V into QB = 0 | ff, 125 C | 1944 pA |
| the same | tt, 27 C | 5.7 pA |
| BLB after 500 ns floating, 7 cells with QB = 0, 10 fF | ff, 125 C | 0.945 V |
| time for that BLB to lose 100 mV | ff, 125 C | 91 ns |
| stored 1 with W = 0, WB = 1: Q falls through 0.6 V after | ff, 125 C, WL = 0, BL high | 83 ns |
| energy of a write, 6T, either direction | tt, 27 C, restore included | 38.1 fJ |
| 8T write 1 (0 to 1), ratioed | tt, 27 C | 42.9 fJ (12.7 % more than the 6T) |
| 8T write 0, the block's two-phase word write | tt, 27 C | 53.6 fJ (40.8 % more) |
| 8T write 0, the cell's write-0 mode alone | tt, 27 C | 34.5 fJ (9.4 % less) |
| energy integral against C V^2 on 10 fF at 1.2 V | tt, 27 C | 14.38 fJ against 14.40 fJ |

Energies count every source on the driver basis (1.2 V times the charge a line draws while driven
high); the plain integrals are in the study's README.

## 6. Layout primitives

Every primitive is a function of its parameters that draws into a klayout.db cell at a given origin
and returns where its terminals landed. Every value lies on the kit's 5 nm grid and every rule value
is read through `wolcellkit.kit`. The parameters are plain data in `wolcellkit.primitives`, which
also names the net of every source/drain place and gate. The Hdl21 schematic of a demonstration cell
is built from those nets, one instance a finger (dummies included, no `m=`), so the schematic and
the layout come from the same parameters.

| primitive | parameters | how it is drawn |
|---|---|---|
| `mos_stack` | kind (nmos, pmos), w, l, fingers, dummies a side | One diffusion, a contact column on every place, sources on a Metal1 rail below, drains on one Metal2 strip across the diffusion, real gates joined by one poly bar above it. A device narrower than a contact's diffusion is widened at its contacts. Dummies sit at both ends with their gates taken down to the source rail. A PMOS stack draws its pSD and its own n-well. |
| `well_tap` | kind (ptap, ntap), contacts | A row of contacts on one diffusion under Metal1: p+ under pSD on the substrate, or n+ in its own n-well patch. One contact is squared up to the kit's least diffusion area. |
| `guard_ring` | box, kind (ptap, ntap) | A closed tie ring of one contact's diffusion width around the box, contacted on all four sides under a closed Metal1 ring. The p ring carries a closed pSD band. The n ring lies in one n-well rectangle over the ring and all it encloses. |
| `cc_pair` | w, l, units, dummies a side | Two NMOS, A and B, in units of two fingers that share a drain (S g D g S), placed ABBA, then BAAB. Every unit starts and ends on the shared source, so the dummies at both ends are shorted and both drains see the same diffusion. Gates go up and drains go down on Metal2 stubs of one length to four Metal3 buses of one length. |
| `chain` | kind, gates (x and w of each), places (x of each, contacted or not), edge, alignment, l | Devices in series on one diffusion, the form of the MOS stack that the bitcells are drawn from. Each channel reaches Act.c past its gate, or on under the next gate where that device is as wide. A contacted place narrower than a contact's diffusion is widened. Every spacing is checked against the rule that binds it before anything is drawn, and a chain that breaks one is refused with the rule's name. |
| `tile` | cell, rows, cols, name | rows x cols instances of the cell, stepped by its abutment box (one box on the kit's boundary layer), with every odd row mirrored about the horizontal edge and every odd column about the vertical edge. A cell is refused, with the layer and the shape named, when a shape beyond a shared edge, mirrored about that edge, does not land on the cell's own shapes, or reaches past the neighbour's box. |

The stack's pitch and the height of its poly bar are both set by the kit's gate-to-active space
(Gat.d), where a narrow device is widened at its contacts, and so are the chain's pitches beside a
widened contact. That is the spacing the planted fault poly_active_spacing cuts by one grid step. A finger is drawn about a grid point, so l must be a
whole number of 10 nm steps. Other values are refused with the rule they miss.

### Demonstration cells

Each primitive is signed off in cells of its own at its smallest and at a larger multi-finger size.
signoff's DRC and LVS of these cells are the primitives' DRC tests. The chain has no cell of its
own, because sram6t and sram8t are made of it. The tiles' schematics hold four instances of the
cell, and their VDD is a port in two pieces (the rails on the tile's outer edges) that the level
above joins. A tie holds no device, and
signoff's LVS refuses a schematic with none, so each tap cell ties the body of the smallest stack of
its kind. Figures are from run 2026-12-25 of `HOME=$(mktemp -d) bash .ci/run` on a clean clone of
commit 922706b (signoff 1.6c), which passed DRC, LVS and extraction for all 16 cells, except the
tiles' rows, which are from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of commit 59c3c1f, 2026-12-25, signoff 1.6c.

| cell | part | ports | width x height | area | wiring |
|---|---|---|---|---|---|
| `prim_nmos_1f` | stack nmos, w 0.15, 1 finger, 1 dummy a side | D G S VSS | 2.060 x 1.840 um | 3.790 um2 | 1.18 fF |
| `prim_nmos_4f` | stack nmos, w 1.0, 4 fingers, 2 dummies a side | D G S VSS | 4.860 x 2.350 um | 11.421 um2 | 2.96 fF |
| `prim_pmos_1f` | stack pmos, w 0.15, 1 finger, 1 dummy a side | D G S VDD | 2.630 x 2.050 um | 5.391 um2 | 1.28 fF |
| `prim_pmos_3f` | stack pmos, w 0.6, 3 fingers, 1 dummy a side | D G S VDD | 3.770 x 2.050 um | 7.729 um2 | 2.05 fF |
| `prim_ptap_1` | ptap, 1 contact, under the smallest NMOS | D G S VSS | 2.010 x 1.935 um | 3.889 um2 | 0.87 fF |
| `prim_ptap_4` | ptap, 4 contacts, under the smallest NMOS | D G S VSS | 2.010 x 1.840 um | 3.698 um2 | 1.06 fF |
| `prim_ntap_1` | ntap, 1 contact, under the smallest PMOS | D G S VDD | 2.630 x 2.100 um | 5.523 um2 | 0.90 fF |
| `prim_ntap_4` | ntap, 4 contacts, under the smallest PMOS | D G S VDD | 2.630 x 2.050 um | 5.391 um2 | 1.12 fF |
| `prim_pring_1f` | p ring around the 1-finger NMOS stack | D G S VSS | 3.330 x 2.670 um | 8.891 um2 | 1.08 fF |
| `prim_pring_4f` | p ring around the 4-finger NMOS stack | D G S VSS | 6.180 x 3.180 um | 19.652 um2 | 2.72 fF |
| `prim_nring_1f` | n ring around the 1-finger PMOS stack | D G S VDD | 4.150 x 2.870 um | 11.911 um2 | 1.58 fF |
| `prim_nring_3f` | n ring around the 3-finger PMOS stack | D G S VDD | 5.290 x 2.870 um | 15.182 um2 | 2.48 fF |
| `prim_ccpair_2` | pair, w 0.5, 2 units a device (ABBA) | DA DB GA GB S VSS | 6.000 x 3.835 um | 23.010 um2 | 5.56 fF |
| `prim_ccpair_4` | pair, w 1.0, 4 units a device (ABBABAAB) | DA DB GA GB S VSS | 10.560 x 4.345 um | 45.883 um2 | 12.02 fF |
| `prim_tile_sram8t_2x2` | tile of sram8t, 2 x 2 | BL0 BLB0 BL1 BLB1 WL0 R0 W0 WB0 WL1 R1 W1 WB1 VDD VSS | 6.400 x 5.580 um | 35.712 um2 | 22.05 fF |
| `prim_tile_sram6t_2x2` | tile of sram6t, 2 x 2 | BL0 BLB0 BL1 BLB1 WL0 WL1 VDD VSS | 5.500 x 5.070 um | 27.885 um2 | 11.88 fF |

Widths and heights are the bounding boxes that `make layouts` printed in that run. Areas and wiring
capacitance are signoff's figures `CELL.area_um2` and `CELL.wiring_fF`.

### What the project checks itself

signoff judges DRC, LVS and extraction. The tests hold what it does not judge: the count of channels
(fingers and dummies) drawn by a stack, a contact on every place, the gates joined in one poly shape,
the tap's contact count and implant, a guard ring that is one closed shape with one hole on Activ and
on Metal1 with contacts on all four sides, and the centroids of A and B in `cc_pair`, read back from
the drawn channels, which must coincide within one database unit. A shifted channel must move the
centroid offset by the expected amount. For the chain they hold each spacing it refuses one grid
step inside its rule, and for the tiler the edge rule on every edge of a small cell and of both
built bitcells, the instance flips and steps, and the tiles' port labels. `wolcellkit.layout.rings.check` reads a GDS and reports a
ring that is open, split or missing, and is to serve as the layout check of the sense amplifier's
guard ring.

### Known weaknesses

The pair's routing has equal drawn lengths, but its coupling is not matched. Each device takes one
near and one far Metal3 track (GB and DA near, GA and DB far). In the extracted netlist of the run
above, the total capacitance of each net is matched within 7 %, but the drain of one device couples
to the gate of the other unequally: DA to GB is 0.174 fF and DB to GA is 0.006 fF in `prim_ccpair_4`
(0.097 fF and 0.002 fF in `prim_ccpair_2`), and DB has 0.516 fF to VSS against 0.256 fF for DA.
The sense amplifier built on this pair must mirror its buses or shield them before its offset is
characterised. Resistance is not extracted (parasitics "c").

`rings.check` looks at Activ and Metal1 only, not at the contacts or at a closed pSD or n-well, and
in a larger cell it takes every tie of the kind. The sense amplifier must therefore draw its ring
in a subcell of its own and give that subcell's name to the check.
The ring's band is exactly 0.30 um, the width above which the kit's wide-Metal1 spacing (M1.e)
applies, so a wider band would need that spacing too.

## 7. Rule measurements: LU.b and wide-line spacing

`wolcellkit.layout.margins` measures two of the kit's rules on every build/gds/CELL.gds, as the
statement of work asks: `make margins`, and `make test` after the build. It is the project's own
measurement, which the array's tie-strap pitch is planned from, not the kit's DRC deck; signoff's
DRC stays the judge. It gates nothing: a violation prints as a negative margin. A missing or
unreadable layout, one with no top cell, or a crash fails the target.

| rule | what is measured | how |
|---|---|---|
| LU.b (`LU_b`, 20 um) | the greatest distance from any point of N+ active outside an n-well (Activ not under pSD, not under NWell) to the nearest substrate tie (Activ under pSD, outside NWell, holding a Cont) | Branch and bound on the N+ cut into trapezoids. The distance to a tie edge is convex, so its maximum over a piece lies at a corner. The figure is never below the true distance and at most 0.1 nm above it (0.5 nm more where N+ has a slanted edge). It is taken point by point: N+ that butts a tie is at 0 only where it touches. |
| wide-line spacing, each metal | the least space from each wide part to other metal of its layer, less its class's space; the worst per metal | Wide parts are the opening of the merged metal by the class's width (parts wider than it), kept where their longer side passes the class's run. Space is the Euclidean distance to every other shape of the layer, and across notches of the wide part's own shape (KLayout's notch check; edges meeting at 90 degrees or more are not a notch). |

| metals | wider than | run above | space | kit rules |
|---|---|---|---|---|
| Metal1 | 0.30 um | 1.0 um | 0.22 um | M1_e_w, M1_e_cr, M1_e |
| Metal2 to Metal5 | 0.39 um | 1.0 um | 0.24 um | Mn_e_w, Mn_e_cr, Mn_e |
| Metal2 to Metal5 | 10.0 um | 10.0 um | 0.60 um | Mn_f_w, Mn_f_cr, Mn_f |
| TopMetal2 | 5.0 um | 50.0 um | 5.0 um | TM2_bR_w, TM2_bR_cr, TM2_bR |

Every value is read from the kit's rule table; a test holds them to the statement of work's numbers.

Figures from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of commit 59c3c1f, 2026-12-25, signoff 1.6c, which runs the measurement in `make test`. Distances are printed
rounded up to the nm and margins rounded down, so a margin of 0.000 or more is no violation.

| cell | LU.b distance | LU.b margin | wide-line margins (M1 to M5, TM2) |
|---|---|---|---|
| prim_ccpair_2 | 2.090 um | 17.910 um | none |
| prim_ccpair_4 | 2.591 um | 17.409 um | none |
| prim_nmos_1f | 0.986 um | 19.014 um | none |
| prim_nmos_4f | 1.592 um | 18.408 um | none |
| prim_nring_1f | none | none | none |
| prim_nring_3f | none | none | none |
| prim_ntap_1 | none | none | none |
| prim_ntap_4 | none | none | none |
| prim_pmos_1f | none | none | none |
| prim_pmos_3f | none | none | none |
| prim_pring_1f | 1.005 um | 18.995 um | none |
| prim_pring_4f | 1.260 um | 18.740 um | none |
| prim_ptap_1 | 1.289 um | 18.711 um | none |
| prim_ptap_4 | 1.044 um | 18.956 um | none |
| prim_tile_sram6t_2x2 | 1.454 um | 18.546 um | none |
| prim_tile_sram8t_2x2 | 1.875 um | 18.125 um | none |
| sram6t | 1.576 um | 18.424 um | none |
| sram8t | 2.007 um | 17.993 um | none |

The run printed `worst of 18 layouts: 17.409 um in prim_ccpair_4`. No built layout holds a wide
line on any metal, so every wide-line column printed `none` and each row's worst is its LU.b
margin. The cells with no N+ outside a well (the PMOS stacks, the n ties and the n rings) printed
`none` for LU.b as well. Every cell that holds such N+ holds its own tie. In the 2 x 2 tiles the
farthest N+ lies nearer a tie than in the lone cells, because the mirrored neighbours' ties count.

Known limits of the measurement:

- A GDS is measured alone: a cell's ties count, its neighbours' in an array do not. The array must
  be measured as a whole for its tie-strap pitch.
- The run of a wide part is its own longer side, not the length that faces its neighbour, so a
  short neighbour beside a long wide line is held to the wide space. This is stricter than the
  kit's parallel-run wording.
- The statement of work gives Metal1 one wide class; the kit's M1.f (0.6 um beside Metal1 wider
  than 10 um over 10 um) is not measured. The kit does not check TM2.bR inside IND; the
  measurement ignores IND. Both are strict xfail tests, listed in tests/misses.md.
- signoff's DRC checks LU.b by the kit's own method; near 20 um the two figures may differ.

## 8. Sizing and static noise margins

`wolcellkit.sizing` builds each cell from one reference width and its ratios, and rounds every
other width to the nearest grid point. Schematics and layouts both read the widths from there, so a
change of ratio redraws the cell.

| cell | ratio | meaning | value | widths that follow |
|---|---|---|---|---|
| sram8t | n4 | read access N4 (reference) | 0.30 um | N4 0.30 um |
| sram8t | cell_ratio | N1 in series with N5, against N4 | 4/3 | N1 0.80 um |
| sram8t | n5_wl | W/L of the NMOS cut N5 | 0.80/0.13 | N5 0.80 um |
| sram8t | pullup_ratio | P1 against N4 (writing 1) | 0.5 | P1 0.15 um |
| sram8t | p3_wl | W/L of the PMOS cut P3 | 0.30/0.13 | P3 0.30 um |
| sram8t | q_trip | P2 in series with P3, against N2 (the trip of Q's inverter) | 0.2 | P2 0.15 um |
| sram8t | n2_ratio, n3_ratio | N2 and N3 against N4 | 5/3, 1 | N2 0.50 um, N3 0.30 um |
| sram6t | ax | access (reference) | 0.30 um | AX 0.30 um |
| sram6t | cell_ratio, pullup_ratio | PD and PU against AX | 5/3, 0.5 | PD 0.50 um, PU 0.15 um |

Every length is 0.13 um. These are the plan's starting sizes. The sizing study (studies/sizing,
schematic, `make studies` at commit d2064f5) swept 32 8T and 8 6T candidates over the seven corners
and kept them, because each holds both SNM rows with at least 20 % margin at its worst corner: the
8T by 32 % and the 6T by 24 %, both set by read SNM at ff, 125 C. The study's README holds the table.
The write-energy objective of the architecture's section 5 was applied on the extracted cells in
section 4 ("Sizes"), which keeps these sizes.

The snm bench (`benches/snm.sp`) forces one storage net of the extracted cell through 1 mohm and
sweeps it 0.1 V past both rails while the other net hangs on 1 tohm; alterparam swaps the two, so
both curves of a butterfly come from one cell and one mismatch sample. Hold has both accesses off
and the bitlines at vdd. Read has R high with BLB at vdd on the 8T, and WL high with both bitlines
at vdd on the 6T. `wolcellkit.measure.snm` turns the axes by 45 degrees and takes the largest
square of each closed lobe. A lobe that the curves do not close is 0 mV.

Results on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of
commit fb8f380, 2026-12-25, signoff 1.6c:

| corner | hold, 8T | read, 8T | hold, 6T | read, 6T |
|---|---|---|---|---|
| tt, 27 C | 471.7 mV | 268.8 mV | 476.7 mV | 243.8 mV |
| tt, -40 C | 497.3 mV | 290.5 mV | 498.9 mV | 262.9 mV |
| tt, 125 C | 428.6 mV | 228.6 mV | 439.3 mV | 209.5 mV |
| ss, -40 C | 518.5 mV | 309.3 mV | 520.7 mV | 277.2 mV |
| ss, 125 C | 456.2 mV | 259.2 mV | 465.0 mV | 232.7 mV |
| ff, -40 C | 471.5 mV | 268.9 mV | 474.6 mV | 247.4 mV |
| ff, 125 C | 401.1 mV | 197.9 mV | 414.0 mV | 186.7 mV |

| 30 mismatch samples at tt | mean | sigma | worst sample |
|---|---|---|---|
| hold, 8T | 469.5 mV | 6.84 mV | 444.8 mV (sample 14) |
| read, 8T | 271.5 mV | 11.89 mV | 250.8 mV (sample 16) |
| hold, 6T | 470.6 mV | 5.97 mV | 455.0 mV (sample 15) |
| read, 6T | 236.5 mV | 7.67 mV | 220.4 mV (sample 12) |

The mismatch figures are the four figures that the post script printed in the 30 sample folders of
that run. The 8T meets hold_snm (at least 300 mV), read_snm (at least 150 mV) and both mismatch rows
at every corner and sample, and its read SNM is above the 6T's at every corner. `make mc N=300`
runs more samples. The crossings (sf and fs at -40 and 125 C, ss
cold and ff hot at 1.08 and 1.32 V) are in studies/crossings/README.md; the least is 373.2 mV hold
and 191.6 mV read at ff, 125 C and 1.08 V.

For context only, "Low Power High Performance SRAM cell" (section "Simulation results and
discussions", Table 4) reports SNM at 1.2 V in its 0.12 um process of 165 mV for the proposed cell
against 195 mV for the 6T at a threshold of 0.4 V, and 330 mV against 195 mV at 0.44 V with a
W/L of 2.5. It does not say whether these are hold or read margins.

The planted fault read_snm_weak_pulldown (N1 and N5 at 0.15 um, N4 at 0.60 um) takes the 8T's read
SNM to 0 mV at ff, 125 C and under 143.5 mV at every corner; the faults check of the same run
caught it by spec:read_snm.

## 9. N-curve

The ncurve bench (`benches/ncurve.sp`) takes the N-curve of each cell at both storage nodes. The
8T is not symmetric. P3 is in series in Q's pull-up and N5 in series in QB's pull-down, and WL
reaches Q while R reaches QB, so a figure taken at one node says nothing of the other. Every curve
comes from an instance of its own, in which one storage node is forced from a swept source through
1 mohm while the other is free, and the N-curve is the current that the source drives into the node
while it sweeps from 0 to vdd in 1 mV steps. Both bitlines of every instance are at vdd.

| curve | cell | row lines | forced node |
|---|---|---|---|
| 8T at QB | sram8t | R = vdd, WL = 0, W = vdd, WB = 0 | QB |
| 8T at Q | sram8t | WL = vdd, R = 0, W = vdd, WB = 0 | Q |
| 6T at QB | sram6t | WL = vdd | QB |
| 6T at Q | sram6t | WL = vdd | Q |
| 8T cut at QB | sram8t | R = vdd, WL = 0, W = 0, WB = vdd | QB |
| 8T cut at Q | sram8t | WL = vdd, R = 0, W = 0, WB = vdd | Q |

`wolcellkit.measure.ncurve` finds the three zero crossings A, B and C of each curve, interpolated
inside a step, and takes the figures of "Analysis of Power and Stability of 7T SRAM Cell" (section
III): SVNM = V_B - V_A, SINM the peak current between A and B, WTV = V_C - V_B and WTI the peak
negative current between B and C, printed as a magnitude. Current into the node is positive, the
sign of that paper's Table I. A current within 10 pA of zero counts as zero, so C of a read N-curve
lies at vdd or inside the last step.

For the 8T and the 6T the post script prints each figure at both nodes (`wtv_q_mv`, `wtv_qb_mv`,
`wtv6t_q_mv` and so on) and the smaller of the two (`wtv_mv`, `wtv6t_mv`). The smaller is the worse
for all four figures, WTV and WTI included, because write_trip holds WTV to a minimum, although the
paper reads a small WTV as an easy write. A curve that crosses zero fewer than three times leaves
its figures unprinted, and so does the worse figure of its cell, so its rows fail while the bench
itself has run. The 6T is symmetric, so its two nodes must agree. The post script prints the
largest difference of the four figures between them, in % of the smaller (`sides6t_pct`), and the
row ncurve_6t_sides holds it to at most 5 % at every corner, as a check of the bench.

### Results

Results on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of
commit 61c63fe, 2026-12-25, signoff 1.6c. `signoff sim signoff/wolcellkit.toml ncurve -j 2` on
commit 508c771 printed the same figures.

| corner | SVNM at Q | SVNM at QB | SINM at Q | SINM at QB | WTV at Q | WTV at QB | WTI at Q | WTI at QB |
|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 387.8 mV | 395.5 mV | 129.01 uA | 126.61 uA | 677.6 mV | 654.3 mV | 25.82 uA | 39.89 uA |
| tt, -40 C | 416.8 mV | 420.5 mV | 145.53 uA | 138.41 uA | 656.1 mV | 637.6 mV | 26.21 uA | 42.90 uA |
| tt, 125 C | 341.0 mV | 354.9 mV | 96.22 uA | 98.46 uA | 710.4 mV | 679.3 mV | 27.91 uA | 37.43 uA |
| ss, -40 C | 432.3 mV | 434.8 mV | 125.44 uA | 123.00 uA | 656.7 mV | 642.3 mV | 20.02 uA | 33.15 uA |
| ss, 125 C | 368.8 mV | 381.9 mV | 90.03 uA | 93.31 uA | 701.4 mV | 674.3 mV | 19.67 uA | 28.26 uA |
| ff, -40 C | 393.7 mV | 398.4 mV | 162.22 uA | 151.99 uA | 659.8 mV | 636.9 mV | 34.75 uA | 50.50 uA |
| ff, 125 C | 311.4 mV | 325.0 mV | 96.30 uA | 98.48 uA | 718.5 mV | 684.3 mV | 39.48 uA | 49.20 uA |

The table above is the 8T. The 6T's two nodes gave equal figures at every corner of the same run
(sides6t_pct 0.00 %, ncurve_6t_sides met), so one column serves both.

| corner | SVNM, 6T | SINM, 6T | WTV, 6T | WTI, 6T |
|---|---|---|---|---|
| tt, 27 C | 443.4 mV | 131.33 uA | 622.1 mV | 17.80 uA |
| tt, -40 C | 456.2 mV | 146.90 uA | 616.7 mV | 19.68 uA |
| tt, 125 C | 423.8 mV | 100.42 uA | 627.4 mV | 15.97 uA |
| ss, -40 C | 463.3 mV | 126.21 uA | 625.7 mV | 14.30 uA |
| ss, 125 C | 438.1 mV | 92.42 uA | 632.1 mV | 11.92 uA |
| ff, -40 C | 444.3 mV | 165.07 uA | 609.2 mV | 25.44 uA |
| ff, 125 C | 407.9 mV | 103.18 uA | 621.2 mV | 20.79 uA |

The 8T meets write_trip (WTV at least 200 mV, the worse node) at every corner. Its worst is 636.9
mV at ff, -40 C, and QB sets it there and at every other corner. C lies at vdd in every curve, so
WTV is set by B alone, and B lies lower at Q than at QB (522.4 against 545.7 mV at tt). A lies lower
at Q as well (134.5 against 150.2 mV at tt), because the current of the open access enters Q
against N2 alone but enters QB against the series pair N5 and N1. The two shifts leave SVNM smaller
at Q at every corner, with a least of 311.4 mV at ff, 125 C. WTI is smaller at Q at every corner,
where the pull-up that holds a 1 is the series pair P2 and P3. The worse SINM is at QB at -40 C
and 27 C and at Q at 125 C. The 8T's SVNM at either node is below the 6T's at every corner, and its
WTV at either node is above it.

### The feedback cut

With W = 0 and WB = vdd each of the 8T's two curves crossed zero once at every corner of the same
run, so SVNM, SINM, WTV and WTI of the cut are undefined, and the post script leaves
`wtv_cut_q_mv`, `wtv_cut_qb_mv` and the other cut figures unprinted with the reason. The cut
figures gate nothing.

| corner | cut, Q forced: crossing | cut, QB forced: crossing |
|---|---|---|
| tt, 27 C | 134.5 mV | 1200.0 mV |
| tt, -40 C | 127.1 mV | 1200.0 mV |
| tt, 125 C | 148.6 mV | 1200.0 mV |
| ss, -40 C | 111.0 mV | 1200.0 mV |
| ss, 125 C | 129.8 mV | 1200.0 mV |
| ff, -40 C | 146.5 mV | 1200.0 mV |
| ff, 125 C | 169.9 mV | 1200.0 mV |

Under this bias the cut cell holds a single state, Q low and QB high. The crossing at Q lies within
0.2 mV of A of the 8T's own curve at Q, and the crossing at QB is at vdd. The cell pulls Q down from
every level above its crossing and pulls QB up from every level below vdd. Near vdd at Q the cut
leaves QB with no device on, so QB's level and the current at Q are set by leakage there.

The single state is the value that write 0 stores, and write 0 is the write that the cut serves
(section 1). Write 0 moves Q from vdd down past B. With the feedback on, that is the WTV at Q,
656.1 to 718.5 mV over the locked corners (677.6 mV at tt), against a WTI at Q of 19.67 to 39.48 uA.
With the feedback cut there is no B to pass. The cut therefore removes the write trip of write 0
rather than lowering it, and its gain cannot be given as a difference of two WTVs. The curves say
nothing of write 1, whose BLB is driven low. The curve at QB also shows that a cell whose feedback
is cut cannot hold a stored 1 with R open onto a BLB at vdd, because nothing pulls QB down. Every
cell of a row whose feedback is cut while R is open must therefore have its bitlines driven, which
bears on the column mux of the next release (brief:next:column_mux).

### Crossings and the read butterfly

At the eight crossings of the crossings study ("Crossings", section "ncurve"), from `signoff sim
studies/crossings/crossings.toml ncurve --samples 0 -j 2` on commit 1ce8ac3, 2026-12-25, signoff
1.6c, the 8T holds write_trip everywhere. The least WTV is 576.5 mV at ss, -40 C and 1.08 V, set by
QB (586.7 mV at Q). The least SVNM is 290.7 mV at fs, 125 C and 1.20 V, at Q. The least SINM is
80.12 uA at ff, 125 C and 1.08 V, at QB, and the least WTI 13.45 uA at ss, -40 C and 1.08 V, at Q.
The 6T's nodes agreed exactly at every crossing, and the cut curves crossed zero once at each,
at Q between 93.8 and 194.1 mV and at QB at vdd.

The crossings of the N-curves at QB of both cells at tt, and at Q of the 6T, agree with the
crossings of the read butterfly at the same corner within 0.3 mV (`tests/test_ncurve.py`, on the
committed curves of both benches; the largest difference is 0.262 mV, at B of the 8T). The 8T's
curve at Q has no butterfly beside it, because the snm bench reads the 8T through R.

For context only, "Analysis of Power and Stability of 7T SRAM Cell" (Table I) reports for its 7T
cell in a 90 nm process at 0.9 V an SVNM of 445.6 mV, a SINM of 284.9 uA, a WTV of 454.5 mV and a
WTI of -30.09 uA, and for its reference cell 339.8 mV, 263.7 uA, 436.8 mV and -26.65 uA.

## 10. Write delay and the write timing of the block

The write bench (`benches/write.sp`) runs the block's one-pulse word write (the architecture,
section 7) on the extracted sram8t, writing 0 and then 1, each from the opposite state. Beside it
the extracted sram6t does its ordinary one-pulse write on its own column. Each bitline has a PMOS
precharge and an NMOS full-swing write driver, both sg13_lv devices of W/L 1.0/0.13 um, and a
capacitor for the other seven rows of an 8-row column (studies/loads, "Bitline load per row": 10.4
fF on the 8T's BL, 7.8 fF on its BLB, 8.9 fF and 7.7 fF on the 6T's). The row lines and the gates of
the drivers and precharge are ideal sources standing in for the row driver and the column logic of
the block. Their edges are 20 ps, except W's return to hold, which is 100 ps. Both cells start
storing 1 from `.ic` without `uic`.

The write control is W falling on the 8T and WL rising on the 6T. `wolcellkit.measure.delay` takes
the delay from its 50 % point to 90 % of QB's swing, from QB's level before the write to its level
after it, and checks that both nodes ended on the written side. The 90 % point is QB's last
crossing of that level inside the write's window, which runs to 100 ps before the next write, so a
node that a coupled edge lifts through the level and that sags back is timed where it crosses for
good. A write that fails prints no delay. ngspice's own `meas` of the same four delays, taken at the
last crossing too, is printed beside as a cross-check, and a gap above 1 ps between the two voids
the run (`meas_gap_ps`, the largest difference). `restore_slack_ps` is the time from the 8T's 90 %
point to W's return, the lesser of the two writes.

The timing below is the least that the block's control gives at every corner (section 13). Times run
from the 50 % point of W falling. studies/write_timing/README.md gives the trials that chose it.

| event | time |
|---|---|
| precharge off | -20 ps |
| W falls and WB rises (the cut), write driver on | 0 ps |
| WL and R rise (lead of the cut) | 20 ps |
| WB returns to hold, accesses still open | 270 ps |
| W returns to hold on a 100 ps edge (320 to 420 ps), accesses still open | 370 ps |
| WL and R fall, write driver off (access pulse 450 ps) | 470 ps |
| precharge on | 490 ps |

The lead is as short as the cut's edge allows, because it counts in the write delay. The driver
turns on with the cut, so the bitline is already falling when the accesses open. WB returns after
QB's 90 % point at every corner and crossing, and the accesses then stay open 200 ps more, so that
Q of a cell written 1, which rises only through N3 while P3 is off, is pulled to vdd through P2 and
P3 before they close. W returns 100 ps after WB, on a slow edge. Its rising edge couples into QB
through N5's overlap, and through node b, which N1 cannot discharge while Q of a cell written 1 is
still near half the supply. With W and WB back together on 20 ps edges the kick lifted the written
QB back through its 10 % level at six of the seven corners, and the write was timed at the kick's
return, 280.7 to 294.4 ps, and 302.6 ps at ss, -40 C and 1.08 V (trial F1 of studies/write_timing). Once WB is back, P2 and P3 pull Q
up and N1 holds b, so the later, slower W leaves QB below the level. The block's row driver must
give W a return edge of at least 100 ps, 100 ps after WB's. The cut lasts 270 ps on P3 and 370 ps
on N5, far inside the 83 ns for which a stored 1 survives with its feedback cut at ff, 125 C
(section 5).

Results on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of
commit 61c63fe, 2026-12-25, signoff 1.6c:

| corner | 8T write 0 | 8T write 1 | 8T write 0 from the access edge | 8T write 1 from the access edge | 6T write 0 | 6T write 1 | 8T written nodes from the wrong rail | restore slack | meas gap |
|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 146.3 ps | 95.4 ps | 126.3 ps | 75.4 ps | 125.7 ps | 74.3 ps | 96.0 % | 223.7 ps | 0.000 ps |
| tt, -40 C | 140.2 ps | 93.4 ps | 120.2 ps | 73.4 ps | 119.7 ps | 72.4 ps | 96.4 % | 229.8 ps | 0.000 ps |
| tt, 125 C | 157.9 ps | 106.3 ps | 137.9 ps | 86.3 ps | 139.9 ps | 83.1 ps | 95.4 % | 212.1 ps | 0.001 ps |
| ss, -40 C | 175.9 ps | 108.3 ps | 155.9 ps | 88.3 ps | 152.7 ps | 87.1 ps | 95.3 % | 194.1 ps | 0.000 ps |
| ss, 125 C | 199.1 ps | 123.0 ps | 179.1 ps | 103.0 ps | 177.5 ps | 101.8 ps | 93.6 % | 170.9 ps | 0.000 ps |
| ff, -40 C | 115.3 ps | 81.9 ps | 95.3 ps | 61.9 ps | 96.5 ps | 59.9 ps | 96.8 % | 254.7 ps | 0.000 ps |
| ff, 125 C | 128.3 ps | 97.9 ps | 108.3 ps | 77.9 ps | 113.5 ps | 70.2 ps | 96.1 % | 241.7 ps | 0.000 ps |
| ss, -40 C, 1.08 V | 232.5 ps | 140.7 ps | 212.5 ps | 120.7 ps | 207.3 ps | 119.0 ps | 91.7 % | 137.5 ps | 0.000 ps |

The 8T meets write_delay (at most 300 ps) at every corner, with 199.1 ps at ss, 125 C, in this
bench, whose accesses open 20 ps after W falls. The specification's row is the paper's write delay,
"the time between the activation 50% of WL to when Q bar is 90% of its full swing" ("Low Power High
Performance SRAM cell", section "Simulation results and discussions"). On the 8T it runs from 50 %
of the access line that writes (WL for 0, R for 1), which the columns "from the access edge" give.
Timed from W falling, as this bench times it, the delay also counts the lead. In the block the
accesses open later after W falls, so that timed from W falling the block's write takes longer than
300 ps at tt and ss. That is what a scratch transient of the whole block outside the project gave
(its schematic top with the extracted cells inside, 1.2 V, 6.6 ns period, row 0 written 0x55 and
0xAA); timed from the access line that writes, its writes met the row at the seven locked corners.

The table's last row is the project's own row write_delay_low_supply, the crossing where the kick
was found, held to the same 300 ps in every `signoff run`. Writing 0 is the slower direction in both
cells. There QB is pulled up by P1 (0.15 um) and by N4 from the floating BLB, while writing 1 pulls
QB down through N4 to the driven BLB. Measured from the access edge the 8T writes 0 about as fast as
the 6T, so the cut saves no delay: its worth was to be in the write energy, which section 4 measures
with the same timing. The measurement code and ngspice's `meas` agree within 0.001 ps at every
corner. The least restore slack is 170.9 ps at the locked corners and 137.5 ps at ss, -40 C and
1.08 V. Every other crossing and 30 mismatch samples at tt are in studies/write_timing: the samples
wrote with delays from 137.3 to 153.9 ps and a restore slack of at least 216.1 ps. The write swing
is full (section 4, "Write swing"), so the driver stays on for the whole access. The drivers and
precharge are the bench's own devices and belong to no layout yet, which signoff notes. The column
cells of the block will replace them.

## 11. Read current

The read bench (`benches/read.sp`) reads the 8T storing 1 (QB = 0) with R high, BL and BLB at vdd, W
= 1, WB = 0 and WL = 0, and takes the current drawn from BLB. The 6T stores 0 and is read on BL with
WL high and both bitlines at vdd. The stored values are set by `.nodeset`, so no source touches a
storage node. The post script prints the storage levels and refuses the current of a cell whose high
node has fallen to vdd/2 or whose low node has risen to it. As a second method the same bitline
floats on 1 pF from vdd while the row line rises in 20 ps, and C dV/dt between 10 and 40 mV below
vdd is printed beside (`icell_slope_ua`).

Results on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of
commit 49f8267, 2026-12-25, signoff 1.6c:

| corner | 8T | 8T, slope | 8T QB in read | 6T | 6T, slope | 6T Q in read |
|---|---|---|---|---|---|---|
| tt, 27 C | 72.79 uA | 72.45 uA | 150.2 mV | 77.12 uA | 76.74 uA | 134.5 mV |
| tt, -40 C | 74.44 uA | 74.09 uA | 142.0 mV | 79.01 uA | 78.62 uA | 127.1 mV |
| tt, 125 C | 66.57 uA | 66.25 uA | 165.8 mV | 70.54 uA | 70.18 uA | 148.6 mV |
| ss, -40 C | 60.80 uA | 60.52 uA | 122.9 mV | 63.86 uA | 63.56 uA | 111.0 mV |
| ss, 125 C | 54.42 uA | 54.17 uA | 143.8 mV | 57.13 uA | 56.85 uA | 129.8 mV |
| ff, -40 C | 90.39 uA | 89.95 uA | 164.7 mV | 96.87 uA | 96.38 uA | 146.5 mV |
| ff, 125 C | 78.66 uA | 78.25 uA | 190.7 mV | 84.08 uA | 83.63 uA | 170.0 mV |

The 8T meets read_current (at least 15 uA) at every corner, with 54.42 uA at ss, 125 C, 3.6 times
the row. Its read path is N4 in series with N5 and N1, against the 6T's access and pull-down, so it
reads 4.7 to 6.7 % less current. The slope current lies 0.46 to 0.52 % under the DC current for the
8T and 0.47 to 0.54 % for the 6T, at every corner. The crossings reach 40.03 uA at ss, -40 C and
1.08 V (studies/crossings).

## 12. Hold leakage

The leakage bench (`benches/leakage.sp`) holds one instance of each cell for each stored value in
hold (W = 1, WB = 0, WL = R = 0, both bitlines at vdd), each on its own sources, with the stored
value set by `.nodeset`. `ileak_q1_na` and `ileak_q0_na` are all the current drawn from the lines
held at vdd: VDD, BL and BLB for both cells, and W for the 8T. `ileak_na` is the larger of the two.
The lines at 0 V (WB, WL and R) draw nothing from vdd, so their currents are printed apart and not
added. Because every counted line sits at vdd, the figure times 1.2 V is the cell's hold power. The
row hold_leakage is judged at tt, 27 C only, as the specification states, so `signoff run` runs the
bench at that corner alone.

| figure | 8T | 6T |
|---|---|---|
| storing 1 | 66.74 pA | 31.38 pA |
| storing 0 | 37.77 pA | 31.38 pA |
| worse | 66.74 pA | 31.38 pA |
| drawn from W, storing 1 | 22.09 pA | |

These figures are from the clean-clone CI run (`HOME=$(mktemp -d) bash .ci/run`) of commit 61c63fe,
2026-12-25, signoff 1.6c. The tt, 27 C corner of `make -C studies/leakage` at commit 72cc20b printed
the same six figures. The 8T meets hold_leakage (at
most 1 nA) with 66.74 pA, 15 times under the row, and leaks 2.13 times as much as the 6T.

W adds a third of the 8T's figure for a stored 1. In hold W is at vdd and drives N5's gate.
Storing 1, QB and b are at 0 V, so N5 is fully on with 1.2 V across its gate oxide, and gate
tunneling carries 22.09 pA from W into N5's channel and on to VSS through N1. Storing 0, b settles
at 1.03 V and QB is at 1.2 V, so N5's gate sees at most 0.17 V and W draws under 0.01 pA. The 6T
has no such line.

studies/leakage gives both cells from -40 C to 125 C at tt, ss and ff (`make studies`). From the
same run at commit 72cc20b:

| figure | value |
|---|---|
| first corner where the 8T passes 1 nA | tt at 110 C (1000.11 pA), ff at 65 C (1145.72 pA), none at ss |
| 8T against the 6T | 1.17 times (ff, 80 C) to 3.62 times (ss, -40 C) |
| 8T's worse stored value | 1 up to 65 C at tt and ff and up to 80 C at ss, 0 above |

The gate current from W grows only 1.6 times from 27 C to 125 C at tt, while the channel leakage of
the off devices grows 63 to 102 times, so the 8T's lead over the 6T is largest in the cold and at ss.

As a second method studies/leakage simulates every device of the extracted 8T alone, its four
terminals held at the levels of the bench's operating point. The sum of every lone terminal current
drawn from VDD, BL, BLB and W meets the cell's figure within 0.01 pA at tt, 27 C and tt, 125 C, for
both stored values. The channel currents of the off devices alone (N2, P1 and N4 for a stored 1, N1,
N3 and P2 for a stored 0) carry 93.0 % and 94.3 % of it at 125 C, but only 26.6 % and 64.1 % at
27 C, where gate tunneling through the on devices carries the rest (22.09 pA into each of N1's and
N5's gates storing 1). That comparison is a strict xfail, listed in tests/misses.md. All figures of
this paragraph are from `make -C studies/leakage` at commit 72cc20b.

For context only, "Low Power High Performance SRAM cell" (section "Simulation results and
discussions", Table 3) reports hold power at 1.2 V in its 0.12 um process of 6 nW for the proposed
cell against 15 nW for the 6T at 27 C, and 73 nW against 154 nW at 125 C, so its 8T draws 0.40 and
0.47 times the 6T's hold power. It does not say at which levels the row lines and bitlines are held
in hold, nor which currents its hold power counts. Here the 8T draws 2.13 times the 6T at tt, 27 C
(80.1 pW against 37.7 pW at 1.2 V), and 1.34 times at tt, 125 C, from the run of commit 72cc20b
above.

## 13. The 8x8 block's periphery

The block `sram8t_array8x8` holds 64 sram8t cells in 8 rows of one 8-bit word each, with no column
mux, and the periphery cells of this section around them. Its schematic is the Hdl21 module of
`wolcellkit.circuits.block`, written out as build/netlist/sram8t_array8x8.spice, and every instance
in it is repeated, never multiplied. The block's layout is not drawn yet (pending row
brief:block:array8x8). Each periphery cell is a `[[cell]]` of its own in signoff/wolcellkit.toml, with
its schematic, its layout and a bench that runs on its extracted netlist at every corner.

| port | direction | function |
|---|---|---|
| CLK | in | the rising edge samples SEL, WE and DIN and starts one cycle |
| WE | in | 1 for a write, 0 for a read |
| SEL0 to SEL7 | in | one-hot row select (SEL[7:0]) |
| DIN0 to DIN7 | in | the word written (DIN[7:0]) |
| DOUT0 to DOUT7 | out | the word read (DOUT[7:0]), latched at the sensing instant and held until the next read senses |
| VDD, VSS | supply | 1.2 V and ground |

Inside, 17 flip-flops take SEL, WE and DIN on the rising edge of CLK. The control, started by the
same edge, drives the phase lines that every row driver and every column shares. Row r's driver
turns its stored select bit and the phase lines into W, WB, WL and R of row r, so that only the
selected row is ever cut, and every other row stays in hold (W = 1, WB = 0, WL = R = 0). Column c has
a precharge, a write driver fed by DIN c's flip-flop, and a read output giving DOUT c.

### Cells

| cell | ports | function | transistors |
|---|---|---|---|
| sram_dff | D CLK Q QB VDD VSS | positive-edge flip-flop of clocked inverters. The slave opens on CLK and ckb, one inverter ahead of the master's closing. | 27 |
| sram_control | CLK WE PCB WEN PWB PW PWL PR SAE VDD VSS | self-timed phase generator | 182 |
| sram_rowdrv | SEL PWB PW PWL PR W WB WL R VDD VSS | W is NAND(SEL, PW) itself; WB, WL and R are NAND and inverter pairs | 25 |
| sram_precharge | BL BLB PCB VDD | two 1.5 um PMOS to VDD and a 0.5 um equaliser, on while PCB is low | 3 |
| sram_wdriver | BL BLB D DB WEN VSS | two NMOS in series on each bitline (2 x 1.0 um each), WEN on the bitline's side, DB on BL's stack and D on BLB's | 8 |
| sram_readout | BLB SAE DOUT VDD VSS | an inverter on BLB whose threshold sits above half the supply (NMOS 0.15 um, PMOS 1.0 um), then a latch of clocked inverters that passes while SAE is high and holds once it falls | 14 |

Transistors count one a finger. The read output senses BLB single-ended and stands in for the
StrongARM latch of the architecture's section 8, which is not built yet (brief:cell:sa_strongarm).
Its latch takes the sensed value while SAE is high and holds it once SAE falls, so DOUT changes only
in a read.

### Control

The control's start latch is a pair of NAND gates. A pulse from the rising edge of CLK (CLK against
itself delayed and inverted through three skewed inverters) sets `run`, so the level of CLK plays no
part after the edge. `run` starts a chain of 13 stages. Its rising wave is slow, because odd stages
pull down through one small NMOS and even ones pull up through one small PMOS. When `run` falls,
every even tap is cleared at once and every odd tap two gates later, so that no window can open
while the chain clears and the next cycle can start at once. Tap H resets the latch, which ends the
cycle whatever CLK does. Every tap that a window uses leaves the chain through two inverters beside
it, so that the long lines to the windows never load a stage.

A phase line is active between two taps: it is the AND of an even tap, which rises as the wave
arrives, and an odd tap, which falls as it arrives. PWB, PW, PWL and WEN are gated by the stored WE,
and SAE by its inverse.

| line | active from | to | in |
|---|---|---|---|
| PCB (precharge off) | tap 2 | tap 13 | both cycles |
| WEN (write drivers on) | tap 2 | tap 11 | write |
| PWB (WB high on the selected row) | tap 2 | tap 5 | write |
| PW (W low on the selected row) | tap 2 | tap 7 | write |
| PWL (WL high on the selected row) | tap 2, two inverters later | tap 9 | write |
| PR (R high on the selected row) | tap 2, two inverters later | tap 9 | both cycles |
| SAE (read output open; it closes at the sensing instant) | tap 4 | tap 9 | read |
| start latch reset | tap 13 | | both cycles |

The taps are set in `wolcellkit.periphery.TAPS`, which checks their order and polarity. The cut and
the precharge share tap 2, because W's own path through the row driver is the slower one, and the
accesses open two inverters after it.

### Timing

The control bench (`benches/control.sp`) runs the extracted control with its loads in the block:
eight row drivers, row 0 selected and its eight cells on the row lines, eight precharges on PCB,
eight write drivers on WEN and eight read outputs on SAE, each column's bitlines with its row-0 cell
and capacitors for the other seven rows. It makes one write, then one read, and
`wolcellkit.measure.control` times each phase against the write timing chosen for the write bench
(section 10). Every row below must hold at every corner.

| figure | definition | row |
|---|---|---|
| pre | W of the selected row falling minus PCB rising (precharge off) | at least 20 ps |
| lead | the earlier of WL and R rising minus the later of W falling and WB rising | at least 20 ps |
| restore | WB falling minus the later of WL and R rising | at least 250 ps |
| wlag | W rising minus WB falling | at least 100 ps |
| wedge | W's return edge, 10 % to 90 % | at least 80 ps |
| close | the earlier of WL and R falling minus W rising | at least 100 ps |
| pcon | PCB falling (precharge on) minus the later of WL and R falling, the lesser of both cycles | at least 20 ps |
| drive | WEN falling minus W rising | at least 100 ps |
| overlap | PCB falling minus WEN falling | at least 20 ps |
| sense | read: SAE falling (the sensing instant) minus R rising | at least 200 ps |
| cycle | CLK rising to the later of PCB falling and every bitline back above 90 % of vdd, the worse cycle | at most 6000 ps |
| hold | lines out of hold by more than 10 % of vdd: every row at the end of each cycle, rows 1 to 7 throughout | 0 |

Results in ps, on the extracted cells, from the clean-clone CI run (`HOME=$(mktemp -d) bash
.ci/run`) of commit a769d63, 2026-12-25, signoff 1.6c:

| corner | pre | lead | restore | wlag | wedge | close | pcon | drive | overlap | sense | cycle | hold |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 27 C | 189.6 | 70.4 | 515.4 | 279 | 166.8 | 594.4 | 486.1 | 655 | 452.7 | 1135.3 | 3984.7 | 0 |
| tt, -40 C | 192.2 | 68.4 | 480.7 | 260.3 | 155.3 | 567.9 | 449 | 613.1 | 428.4 | 1057.6 | 3822.7 | 0 |
| tt, 125 C | 187.5 | 75.6 | 561.6 | 303.9 | 185.3 | 634.2 | 538.5 | 709.9 | 494.3 | 1241.7 | 4218.3 | 0 |
| ss, -40 C | 232.3 | 86.5 | 664.3 | 347.6 | 178.8 | 756.4 | 613.5 | 836.5 | 565.4 | 1440.2 | 5009.6 | 0 |
| ss, 125 C | 232 | 93.9 | 761.9 | 397.4 | 217.4 | 832.8 | 713.5 | 945 | 642.9 | 1654 | 5486.5 | 0 |
| ff, -40 C | 152.1 | 54.9 | 368.3 | 207.1 | 131.2 | 436.3 | 351.2 | 469.4 | 337.1 | 820.5 | 2985.9 | 0 |
| ff, 125 C | 150.2 | 62.8 | 431.2 | 239.5 | 156.7 | 493.1 | 419.9 | 545.4 | 391.6 | 963.5 | 3307.4 | 0 |

The write's phases below are sums of these rows. They are not times from W falling. The lead row,
and so every sum after it, is timed from the later of W falling and WB rising, and on the selected
row WB rises after W falls, because W is the row driver's NAND output itself and WB comes one
inverter after its NAND. The precharge's row is timed before W falling. In the write bench W and WB
are ideal and switch together, so its column is also its time from W falling.

| event | sum of | tt, 27 C | ss, 125 C (slowest) | ff, -40 C (fastest) | write bench |
|---|---|---|---|---|---|
| precharge off, before W falls | pre | 189.6 ps | 232.0 ps | 152.1 ps | 20 ps |
| the later of W falling and WB rising (the cut) | | 0 | 0 | 0 | 0 |
| WL and R rise | lead | 70.4 ps | 93.9 ps | 54.9 ps | 20 ps |
| WB returns | lead, restore | 585.8 ps | 855.8 ps | 423.2 ps | 270 ps |
| W returns | lead, restore, wlag | 864.8 ps | 1253.2 ps | 630.3 ps | 370 ps |
| WL and R fall | lead, restore, wlag, close | 1459.2 ps | 2086.0 ps | 1066.6 ps | 470 ps |
| precharge on | lead, restore, wlag, close, pcon | 1945.3 ps | 2799.5 ps | 1417.8 ps | 490 ps |

Every phase is longer than in the write bench, whose timing is the least that the rows hold. The
chain's stages are slow on the extracted layout, and the taps were set at ff, -40 C, where the
restore has 118 ps to spare. The cut lasts about 860 ps on P3 at ss, 125 C, far inside the 83 ns
that a stored 1 survives with its feedback cut (section 5). The write bench times its write from W
falling with a 20 ps lead. Timed from W falling, the block's accesses open later than the lead row
gives, and its write takes longer than the bench's (section 10).

The least clock period is 6.6 ns: the cycle row's 6 ns with 10 % added. The slowest cycle, at
ss, 125 C, is 5486.5 ps. There is no greatest period, because every phase ends on the chain and
the block returns to hold with both bitlines precharged whatever CLK does.

### Cell benches

| bench | cell | what it runs | rows |
|---|---|---|---|
| control | sram_control | as above | the twelve above |
| precharge | sram_precharge | a column of eight extracted sram8t in hold, with the write driver and read output; the driver pulls BL to ground (a write 0), then BLB (a write 1), and PCB falls | restore: PCB falling to the driven bitline back at 90 % of vdd, at most 300 ps. charge check: the charge delivered at the bitline pins against C_BL dV_BL + C_BLB dV_BLB with the capacitances from current sinks in the same run, at most 10 % |
| readout | sram_readout | row 0 of eight columns read through the extracted control and row driver, one column storing 1 and one storing 0, DOUT started at the opposite value | margin: SAE falling minus the sense inverter's output crossing 50 % on the column whose BLB falls, at least 50 ps. errors: columns whose DOUT leaves 10 % of its rail from SAE falling to the end of the run, 0 |
| dff | sram_dff | Q on a row driver's SEL and QB on a write driver's DB; a reference run, then setup offsets from 0 to 300 ps and hold offsets from -100 to 100 ps, 5 ps apart, in one deck | clock-to-output at most 400 ps; setup at most 300 ps; hold at most 100 ps |

The limits of the precharge and flip-flop rows come from the block's timing. The control cuts the
selected row, the first phase that uses a stored bit, at least 1.3 ns after CLK rises at every
corner. The block's inputs change 150 ps after an edge and so settle about 6 ns ahead of the next
one at the least clock period, and the slowest cycle leaves at least 1.1 ns of that period with
every bitline already restored. The setup row sits at the end of the bench's sweep, so a setup
past it stops the post script and fails the row.

Results on the extracted cells, from the same CI run. The precharge's figures are from `signoff sim
signoff/wolcellkit.toml precharge` on commit 6d96003, which lengthened the bench's capacitance
sinks. It gave the CI run's restore times, and charge checks within 0.05 % of its:

| corner | precharge restore (ps) | charge check (%) | read margin (ps) | read errors | clock to Q (ps) | setup (ps) | hold (ps) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 166.8 | 5.29 | 784.3 | 0 | 231.3 | 205 | -40 |
| tt, -40 C | 161.7 | 5.13 | 707.5 | 0 | 227.6 | 200 | -35 |
| tt, 125 C | 171.8 | 5.75 | 880.8 | 0 | 239.3 | 215 | -35 |
| ss, -40 C | 198.4 | 4.77 | 988.2 | 0 | 281.9 | 250 | -40 |
| ss, 125 C | 214.2 | 5.11 | 1187.9 | 0 | 298.6 | 270 | -40 |
| ff, -40 C | 129.7 | 5.61 | 545.5 | 0 | 181.4 | 160 | -25 |
| ff, 125 C | 136.5 | 6.57 | 675 | 0 | 192.8 | 175 | -25 |

Second methods, each in every run: ngspice's own `meas` of the control's pre, restore, sense, W's
return edge and BL0's return (largest gap 0.001 ps), of the precharge's restore and of the
flip-flop's clock-to-output (0.000 ps); the precharge's charge against C dV (within 6.57 %);
and the read output's decision time against C_BLB dV / I_read from the same run (1.21 to 1.23 times
it, the estimate leaving out R's rise and the fall of the cell current). The flip-flop's setup of
70 ps on the schematic was read by hand from two neighbouring transients at tt (65 ps fails with a
clock-to-output of 185.87 ps against 181.07 ps allowed, 70 ps passes with 180.71 ps), which matched
the post script's figure on the same run (`signoff sim` with `--schematic`, commit 13fccf9).

### Pattern study

`make studies` runs studies/pattern, which simulates the block's schematic netlist with the
extracted netlists of its cells inside (`signoff extract`), one ngspice process on one core a run.
The 32 cycles write the checkerboard into rows 0 to 7, read them back, then write and read the
inverse. SEL, WE and DIN change 150 ps after each rising edge of CLK, so no input is held for a whole
cycle, and every cell starts from the inverse of what it is first written. DOUT is sampled 20 ps
before the edge that follows each read. A second method counts, at the end of every cycle, the cells
whose Q is not the value last written.

| corner | CLK high | period | bits read wrong | cells wrong | timepoints | wall time |
|---|---|---|---|---|---|---|
| tt, 27 C | 50 % | 6.6 ns | 0 of 128 | 0 | 11203 | 479 s |
| tt, 27 C | 25 % | 6.6 ns | 0 of 128 | 0 | 11202 | 459 s |
| ss, -40 C | 50 % | 6.6 ns | 0 of 128 | 0 | 11203 | 808 s |
| ss, -40 C | 25 % | 6.6 ns | 0 of 128 | 0 | 11202 | 770 s |

Run: `make -C studies/pattern run`, commit 9a0a1c5, 2026-12-25, two runs at a time on a machine shared
with other simulations, the step cap 20 ps and `.option rshunt=1e12`, without which the operating
point at ss, -40 C did not converge. The run at 25 % duty, where CLK falls inside every cycle, reads
no bit wrong, so the flip-flops hold their values whatever CLK does after the edge (review case
DR-14). A corner takes 7.7 to 13.5 minutes on one core, over the 2.5 minutes that the plan's budget
gives the pattern row (review case DR-6). An earlier run at 3 ns on the extracted cells of commit
c95c88f read 64 to 76 bits wrong, because every second edge came while the previous cycle was still
running and was ignored.

### Crossings

The control, read output and precharge benches ran at the eight crossings of studies/crossings
(sf and fs at -40 C and 125 C, ss at -40 C and ff at 125 C each at 1.08 V and 1.32 V). Every row
holds there, with one exception: at ss, -40 C and 1.08 V the cycle takes 6860.8 ps, over the cycle
row's 6 ns and over the 6.6 ns least clock period. At that crossing the block needs a period of at
least 7.6 ns. studies/crossings/README.md gives the figures.

### Layout

The six cells are drawn by one primitive, `wolcellkit.layout.strip`, from the same device tables
that the schematics are emitted from, so a change of width, length, finger count or chain length
changes both. Every device stands on one line in table order, NMOS on a VSS rail along the bottom and
PMOS on a VDD rail along the top, and every second gate of a table is turned round so that
neighbouring gates share a well and a tie. Devices of one kind and size that follow each other share
diffusion. Each terminal reaches its net's track on Metal4 by a Metal3 connector of its own, and
tracks are assigned left-edge, so nets whose spans do not overlap share one. Metal5 and above are
free. Each n-well island has its ntap, and ptaps stand within the LU.a and LU.b reach of every
device, so that each cell passes the latch-up rules alone.

A cell with a bitline port is a column cell: it is drawn lying down at the 8T's width (3.12 um) and
turned a quarter, so that BL and BLB run up it on Metal2, over its whole height, where the 8T has
them. A cell with a row-line port is a row cell, as tall as the 8T (2.585 um), and its W, WB, WL and R
leave on Metal3 at the 8T's heights at its right edge, their tracks taken first and bottom to top
so that no two exits cross. `wolcellkit.layout.cells.periphery` reads the pitches and wire positions
from the 8T's own layout. A cell of free height (the flip-flop and the control) spreads its tracks
a track apart, because at the least space its long tracks coupled tens of fF between neighbours.

| cell | abutment box | area | wiring capacitance |
|---|---|---|---|
| sram_precharge | 3.120 x 6.995 um | 22.769 um2 | 5.75 fF |
| sram_wdriver | 3.120 x 7.970 um | 25.504 um2 | 9.40 fF |
| sram_readout | 3.120 x 19.610 um | 65.399 um2 | 21.47 fF |
| sram_rowdrv | 31.665 x 2.585 um | 88.662 um2 | 42.11 fF |
| sram_dff | 34.480 x 3.780 um | 137.748 um2 | 28.87 fF |
| sram_control | 243.055 x 9.520 um | 2366.140 um2 | 340.71 fF |

Areas and wiring capacitance are signoff's figures `CELL.area_um2` and `CELL.wiring_fF` from the CI
run of commit a769d63 named under "Timing".

### Known weaknesses

- Wiring sets the control's speed. On the extracted layout the chain's stages and the phase paths
  are two to three times slower than in the schematic, and the taps were set on the extracted
  control. On its schematic the control writes and reads correctly but misses the lead, restore
  and close rows: a scratch run outside the project, the control with the block's loads on the
  schematic netlists of commit 9a0a1c5, gave a lead of -15 ps and a restore of 67 ps at ff, -40 C.
  Only the extracted cell is signed off.
- The control is one line of devices 243 um long, and the flip-flop 34.5 um. Folding them
  into rows is left to the block's layout.
- The edges of PCB and WEN kick floating bitlines through the devices' overlap: about 1.4 V when PCB
  rises and about -0.2 V on the driven line when WEN falls, at tt.
- Antenna rules are not run by signoff, and the inputs that drive only gates reach them over long
  Metal4 tracks.
- The read output is a sized inverter standing in for the StrongARM latch (brief:cell:sa_strongarm).
- The control bench reads the selected row's WL and R only at their 50 % crossings in the write
  cycle, so a glitch under half the supply ahead of the access is not counted (listed in
  tests/misses.md).
- The slow-clock run (one write, 200 ns idle, one read at ff, 125 C) of the plan's section 7 is not
  built.
- No bench times the block's own write: the write bench drives the cell from ideal row lines, and
  the control bench times the lines of the control and the row driver. Section 10 gives the block's
  write as a scratch run outside the project timed it.

# wolcellkit

Layout primitives for IHP SG13G2 1.2 V CMOS (sg13_lv_nmos, sg13_lv_pmos) and the memory blocks built
from them. The headline block is the 8T feedback-cut SRAM cell of "Low Power High Performance SRAM
cell" (Prabhu and Ramanathan), beside its 6T reference. Both cells are drawn here from their sizes:
sizes (`src/wolcellkit/sizing.py`) -> Hdl21 netlists -> klayout.db layouts -> `signoff run`.

The layout primitives are functions of their parameters that draw into a klayout.db cell. Each is
signed off in demonstration cells `prim_*`, at its smallest and at a larger multi-finger size, with
a schematic made from the same parameters.

| primitive | function | demonstration cells |
|---|---|---|
| MOS stack with dummies | `layout.mos.mos_stack(cv, kind, w, l, fingers, dummies)` | `prim_nmos_1f`, `prim_nmos_4f`, `prim_pmos_1f`, `prim_pmos_3f` |
| well tap | `layout.rings.well_tap(cv, kind, contacts)` | `prim_ptap_1`, `prim_ptap_4`, `prim_ntap_1`, `prim_ntap_4` |
| guard ring | `layout.rings.guard_ring(cv, box, kind)` | `prim_pring_1f`, `prim_pring_4f`, `prim_nring_1f`, `prim_nring_3f` |
| common-centroid pair | `layout.pair.cc_pair(cv, w, l, units, dummies)` | `prim_ccpair_2`, `prim_ccpair_4` |
| MOS chain (the series stack of the bitcells) | `layout.mos.chain(cv, kind, gates, places, edge, align, l)` | `sram6t`, `sram8t` |
| mirrored bitcell tiler | `layout.tiler.tile(cell, rows, cols, name)` | `prim_tile_sram8t_2x2`, `prim_tile_sram6t_2x2` |
| strip of devices from a table, pitch-matched to the 8T | `layout.strip.draw(table, frame)` | `sram_precharge`, `sram_wdriver`, `sram_readout`, `sram_rowdrv`, `sram_dff`, `sram_control` |

The periphery cells of the 8x8 block (`sram8t_array8x8`: precharge, write driver, read output, row
driver, flip-flop and self-timed control) are each signed off alone, and the block runs at
transistor level in schematic in studies/pattern (design notes, section 13). The block's layout is
not drawn yet.

## Set-up and use

    make        # venvs, every netlist and layout from source, then signoff run signoff/wolcellkit.toml
    make test   # the same build, the rule margins, pytest, then the whole signoff run; prints signoff/pending last

`make test` fails when pytest fails, when the sign-off run fails (SIGNOFF FAIL or ERROR), or when the
margins cannot be measured (an unreadable layout or a crash; a negative margin fails nothing).

## What it needs

| need | where it comes from |
|---|---|
| `signoff`, the project's sign-off command (DRC, LVS, extraction, specification rows, faults) | on the machine; `signoff help` |
| ngspice 45, Magic, Netgen, KLayout | on the machine |
| IHP SG13G2 under `$PDK_ROOT/ihp-sg13g2` | on the machine |
| Python 3.11, GNU make | on the machine |
| `.venv`: numpy, scipy, pytest, klayout | PyPI, made by `make` |
| matplotlib in `.venv`, for the studies' plots only | PyPI, added by `make studies` |
| `.venv-hdl`: hdl21 7.0.0, ihp-hdl21 7.0.0 | PyPI, made by `make` |

The venvs hold dependencies only. wolcellkit is never installed into them: every generator runs
from the project's root with `PYTHONPATH=src` and relative paths.

Only the last line of `signoff run`, `SIGNOFF PASS`, means signed off. `SIGNOFF OPEN` means that
everything that failed is on the list of open items, `signoff/pending`, which `make test` prints.
Each row there names the item and its reason.

## Make targets

| target | does |
|---|---|
| `make netlists` | build/netlist/CELL.spice from `wolcellkit.circuits.emit` (in `.venv-hdl`) |
| `make layouts` | build/gds/CELL.gds from `wolcellkit.layout.build` (in `.venv`) |
| `make margins` | the layouts, then a table of the LU.b and wide-line spacing margins of every build/gds/CELL.gds (`wolcellkit.layout.margins`); a violation prints as a negative margin and fails nothing |
| `make pictures` | the layouts, then build/png/CELL.png of every build/gds/CELL.gds, drawn by KLayout with the kit's layer colours (`wolcellkit.layout.pictures`) |
| `make signoff` | the build, then `signoff run signoff/wolcellkit.toml` |
| `make pending` | prints the open items |
| `make mc N=300` | the build, then N mismatch samples of the snm bench at tt (`signoff sim ... snm --samples N`) and a table of each figure's mean, sigma, worst sample and mean minus 6 sigma (`wolcellkit.measure.mc`) |
| `make studies` | studies outside CI, in build/studies (studies/review_cases: review cases RC-2 and RC-3 on the plan; studies/sizing: the sizing sweep and the 8T's other wirings; studies/leakage: hold leakage of both cells over temperature and the 8T's devices alone at its bias; studies/pattern: the 8x8 block's 32-cycle pattern at tt, 27 C and ss, -40 C with its extracted cells). studies/crossings, studies/loads and studies/write_timing are run by the `signoff sim` commands in their READMEs, studies/write_swing by `make -C studies/write_swing` and studies/sizing/energy by the make targets in its README |
| `make bitcells` | the netlists and layouts of sram6t and sram8t alone (the weak pull-down fault's build) |
| `make release` | refused while `signoff/pending` holds a row; then `signoff run --release` |

## Repository

| path | holds |
|---|---|
| `src/wolcellkit/kit.py` | layer numbers and rule values read from the kit's own files |
| `src/wolcellkit/sizing.py` | the sizes of every cell, set by its ratios: the one source for netlist and layout |
| `src/wolcellkit/devices.py` | port lists and device tables of the bitcells, and the tiles' port order, read by circuits and layout alike |
| `src/wolcellkit/periphery.py` | device tables of the 8x8 block's periphery cells and the control's taps, read by circuits and layout alike |
| `src/wolcellkit/primitives.py` | parameters of the primitives, their nets and the table of demonstration cells |
| `src/wolcellkit/circuits/` | Hdl21 generators and the netlist writer |
| `src/wolcellkit/layout/` | drawing helpers, the primitives, one module a cell, the GDS writer, pictures |
| `src/wolcellkit/measure/` | figures from simulator output: the butterfly SNM (`snm.py`), the N-curve (`ncurve.py`), write delays (`delay.py`), read current (`read.py`), hold leakage (`leakage.py`), write energy (`energy.py`), the periphery's benches (`control.py`, `readout.py`, `flipflop.py`), the pattern study (`pattern.py`), the run folder and supply of a post script (`environment.py`) and the Monte Carlo summary (`mc.py`) |
| `benches/` | ngspice decks that signoff runs on the extracted cells (snm, ncurve, write, read, leakage, wenergy, and control, precharge, readout and dff for the periphery); `post/` turns their data files into figures |
| `studies/` | runs outside CI: the sizing sweep, the crossings, the review cases, the bitline load per row, the write timing, the write swing, the sizes for write energy, the leakage over temperature, the block's pattern |
| `signoff/` | the configuration, the locked specification and the open items |
| `tests/` | pytest; `cases/` own inputs; `faults/` deliberate test bugs for the faults check |
| `doc/` | design notes and the design review table |

CI is `.ci/run`: it installs the Debian packages and the venvs, then runs `make test`.

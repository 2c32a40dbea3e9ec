# wolcellkit: review table

One row for each finding of the plan's design review ("Design review of the architecture",
DR-1 to DR-10), with the test or run that covers it in this project, or "open" with the step of the
plan (architecture, by section) that will cover it. Runs are named by date and command.

| id | finding | covered by | state |
|---|---|---|---|
| DR-1 | CI never signs off | `make test` runs the build, pytest, then `signoff run signoff/wolcellkit.toml` whole, fails when either fails and prints signoff/pending last; `.ci/run` calls it. Run 2026-12-25, `HOME=$(mktemp -d) bash .ci/run` on a clean clone: pytest 36 passed, last line SIGNOFF OPEN, exit 0. Run 2026-12-25, `make test` on a clone whose contact and via cuts were drawn 10 nm under size: SIGNOFF FAIL, exit 2. | covered |
| DR-2 | fault copies import the original code | The venvs hold dependencies only (`Makefile` targets `.venv` and `.venv-hdl`, no install of wolcellkit); every generator runs as `PYTHONPATH=src ... -m wolcellkit...` from the project's root with relative paths. The faults check applies `tests/faults/r_wl_swapped.patch` to its copy, rebuilds with `make netlists` there and sees the swap, so the copy's build imports the copy's code. | covered |
| DR-3 | the R/WL swap passes LVS | `[[cell]]` entries in `signoff/wolcellkit.toml` give `ports` in the planned order; `tests/test_netlists.py` holds each emitted subcircuit line to the planned order; the fault r_wl_swapped is caught by `lvs:sram8t/port_order` in the faults check of the run above. | covered |
| DR-4 | inner nets unreachable under layout faults | Q and QB carry texts on Metal1 in both cells; `tests/test_layouts.py::test_every_port_and_storage_net_is_labelled_on_metal`; LVS still matches with the labels (run above). The weak pull-down fault and its catch by `spec:read_snm` wait for the SNM bench. | labels covered; fault open (section 6, benches; section 10, faults) |
| DR-5 | write-energy saving taken from one flip | The wenergy bench is not built. docs/design.md section 4 sets what it must count. | open (section 6, wenergy) |
| DR-6 | pattern test and R-line fault overrun CI | The array and its pattern bench are not built. The whole `.ci/run` of this project took 65 s on the run above. | open (sections 7 and 11) |
| DR-7 | read SNM undefined when a lobe closes | No SNM measurement code exists yet. | open (section 6, measure/snm.py and its tests) |
| DR-8 | a fault added before its target passes fails CI | The R/WL swap lands in the change where LVS of sram8t first passes, and its row brief:fault:r_wl_swapped leaves the pending list with it. Every other `brief:fault:` row stands. | covered for r_wl_swapped; the other faults open (section 10) |
| DR-9 | the trnoise check is a random draw | The sense amplifier and its noise bench are not built. | open (section 8) |
| DR-10 | own ngspice runs use two threads | The product runs no ngspice of its own yet; signoff runs the benches. The review-case decks in studies/review_cases set `num_threads=1`. | open (section 6, the study runner and its test) |

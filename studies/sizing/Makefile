# studies/sizing: the schematic sizing sweep of sram8t and sram6t, and the 8T's two other wirings.
#   make -C studies/sizing         the helpers' tests, then both runs; rewrites results.md and wirings.md
#   make -C studies/sizing clean   removes the run folders
# Run folders go to build/studies/sizing/ from the project's root, one per ngspice run. STUDY_JOBS
# sets the number of parallel runs (half the cores when unset).

ROOT   := ../..
PYTHON := PYTHONPATH=src .venv/bin/python

.PHONY: all check-kit test sweep wirings clean

all: test sweep wirings

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q studies/sizing

sweep: check-kit
	cd $(ROOT) && $(PYTHON) studies/sizing/sweep.py

wirings: check-kit
	cd $(ROOT) && $(PYTHON) studies/sizing/wirings.py

clean:
	rm -rf $(ROOT)/build/studies/sizing

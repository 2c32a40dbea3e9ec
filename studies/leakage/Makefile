ROOT      := ../..
PYTHON    := PYTHONPATH=src .venv/bin/python
CONFIG    := studies/leakage/leakage.toml
RUN       := build/studies/leakage/sim
CORNERS   := $(shell sed -n 's/^name = "\(.*\)"/\1/p' $(ROOT)/$(CONFIG) | paste -sd, -)
BENCH_RUN := signoff sim $(CONFIG) leakage --corner $(CORNERS) -j 2 --out $(RUN)
OFFSUM    := $(RUN)/spec/leakage/tt_27 $(RUN)/spec/leakage/tt_125

.PHONY: all run plotting table offsum clean

all: run table offsum

# the hold_leakage row is judged at every corner given and misses at the hot ones, so the status of
# signoff sim is not used; table.py fails on a corner whose figures are missing
run:
	cd $(ROOT) && { $(BENCH_RUN) || true; }

# matplotlib for the plot, which CI's venv leaves out
plotting:
	$(MAKE) -C $(ROOT) .venv/.plotting

table: plotting
	cd $(ROOT) && $(PYTHON) studies/leakage/table.py $(CONFIG) $(RUN)

# every device of the 8T alone at the bias of the runs in OFFSUM, which BENCH_RUN made
offsum:
	cd $(ROOT) && $(PYTHON) studies/leakage/offsum.py $(OFFSUM) --write studies/leakage/offsum.md --bench "$(BENCH_RUN)"

clean:
	rm -rf $(ROOT)/build/studies/leakage

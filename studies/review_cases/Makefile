# studies/review_cases: the schematic simulations of review cases RC-2 and RC-3 on the plan.
#   make -C studies/review_cases         runs every deck; prints every name = value line
#   make -C studies/review_cases clean   removes the run folders
# One run folder per deck, build/studies/review_cases/DECK/ from the project's root: a copy of the
# deck, the kit's .spiceinit, run.log (ngspice's output) and results.txt (its name = value lines).
# Needs build/netlist/sram8t.spice and sram6t.spice (make netlists in the project's root),
# ngspice 45 and $PDK_ROOT/ihp-sg13g2. The kit's .spiceinit finds the models and the OSDI files
# through $PDK_ROOT/$PDK, so every run sets PDK=ihp-sg13g2. Each deck sets num_threads=1; no deck
# has a random source, so no seed is needed.

ROOT      := ../..
RUNS      := $(ROOT)/build/studies/review_cases
NETLISTS  := $(ROOT)/build/netlist/sram8t.spice $(ROOT)/build/netlist/sram6t.spice
SPICEINIT  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
NGSPICE   ?= ngspice
DECKS     := case2_ff125 case2_tt27 case3_energy

.PHONY: all clean

all: $(DECKS:%=$(RUNS)/%/results.txt)
	@for d in $(DECKS); do cat $(RUNS)/$$d/results.txt; done

$(RUNS)/%/results.txt: %.cir $(NETLISTS)
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }
	rm -rf $(RUNS)/$*
	mkdir -p $(RUNS)/$*
	cp $(SPICEINIT) $(RUNS)/$*/.spiceinit
	cp $< $(RUNS)/$*/
	cd $(RUNS)/$* && PDK=ihp-sg13g2 $(NGSPICE) -b $(<F) > run.log 2>&1
	@if grep -q -i -E '^error|checkvalid|failed' $(RUNS)/$*/run.log; then \
	    grep -i -E '^error|checkvalid|failed' $(RUNS)/$*/run.log; \
	    echo "$*: ngspice reported errors"; exit 1; fi
	grep -E '^[a-z0-9_]+ = ' $(RUNS)/$*/run.log > $@.part
	@grep -q '^run = $*$$' $@.part || { echo "$*: no results"; exit 1; }
	mv $@.part $@

$(NETLISTS):
	@echo "$@ is missing: run make netlists in the project's root"; exit 1

clean:
	rm -rf $(RUNS)

ROOT     := ../..
PYTHON   := PYTHONPATH=src .venv/bin/python
CONFIG   := studies/write_timing/write.toml
BENCH    := write_timing
OUT      := build/studies/write_swing
PULSES   := 30p,40p,50p,60p,70p,80p,90p,100p,110p,120p,130p,140p,150p,200p,470p
LOCKED   := tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ss_cold_low,ss_cold_high,ff_hot_low,ff_hot_high
SAMPLES  := 30
# the 6T's and the 8T's choice; swing.py refuses a table whose grid chooses otherwise
CHOSEN   := 80p,120p
ENERGY_CORNERS := tt,ss_cold,ss_hot,ff_hot

.PHONY: all test grid crossings mismatch energy table clean

all: test grid crossings mismatch energy table

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q studies/write_swing

# failed writes make signoff sim exit 1, so its status is not used; swing.py fails on any missing run
grid:
	cd $(ROOT) && { signoff sim $(CONFIG) $(BENCH) --corner $(LOCKED) --at pulse=$(PULSES) -j 2 --out $(OUT)/grid || true; }

crossings:
	cd $(ROOT) && { signoff sim $(CONFIG) $(BENCH) --corner $(CROSSINGS) --at pulse=$(PULSES) -j 2 --out $(OUT)/crossings || true; }

mismatch:
	cd $(ROOT) && { signoff sim $(CONFIG) $(BENCH) --samples $(SAMPLES) --corner tt --at pulse=$(CHOSEN) -j 2 --out $(OUT)/mismatch || true; }

# the write_energy_saving row misses, so this status is not used either
energy:
	cd $(ROOT) && { signoff sim signoff/wolcellkit.toml wenergy --corner $(ENERGY_CORNERS) --at pulse=$(CHOSEN),470p -j 2 --out $(OUT)/energy || true; }

table:
	cd $(ROOT) && $(PYTHON) studies/write_swing/swing.py --out $(OUT) --config $(CONFIG) --bench $(BENCH) \
		--pulses $(PULSES) --locked $(LOCKED) --crossings $(CROSSINGS) --samples $(SAMPLES) --chosen $(CHOSEN) \
		--energy-corners $(ENERGY_CORNERS)

clean:
	rm -rf $(ROOT)/build/studies/write_swing

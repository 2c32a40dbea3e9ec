# wolcellkit: the entry point. Run from the project's root.
#   make        venvs, every netlist and layout from source, then the whole sign-off run
#   make test   the same build, the rule margins, pytest, then the whole sign-off run; prints
#               signoff/pending last
# Every generator runs from this folder with PYTHONPATH=src and relative paths; the venvs hold
# dependencies only.

PYTHON   ?= python3
VENV     := .venv
VENV_HDL := .venv-hdl
PY       := PYTHONPATH=src $(VENV)/bin/python
PY_HDL   := PYTHONPATH=src $(VENV_HDL)/bin/python
CONFIG   := signoff/wolcellkit.toml

.PHONY: all venvs netlists layouts bitcells pictures margins build signoff test pytest pending studies mc release clean

all: build signoff

venvs: $(VENV)/.installed $(VENV_HDL)/.installed

$(VENV)/.installed:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check numpy scipy pytest klayout
	touch $@

# matplotlib only for the studies' plots, so that CI does not install it
$(VENV)/.plotting: $(VENV)/.installed
	$(VENV)/bin/pip install --quiet --disable-pip-version-check matplotlib
	touch $@

$(VENV_HDL)/.installed:
	$(PYTHON) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install --quiet --disable-pip-version-check hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

netlists: $(VENV_HDL)/.installed
	$(PY_HDL) -m wolcellkit.circuits.emit

layouts: $(VENV)/.installed
	$(PY) -m wolcellkit.layout.build

pictures: layouts
	$(PY) -m wolcellkit.layout.pictures

# LU.b and wide-line spacing margins of every layout (wolcellkit.layout.margins); a violation is
# printed as a negative margin and fails nothing, an unreadable layout or a crash fails the target.
margins: layouts
	$(PY) -m wolcellkit.layout.margins

build: netlists layouts

# the two bitcells alone, for the weak pull-down fault
bitcells: $(VENV)/.installed $(VENV_HDL)/.installed
	$(PY_HDL) -m wolcellkit.circuits.emit sram6t sram8t
	$(PY) -m wolcellkit.layout.build sram6t sram8t

signoff: build
	signoff run $(CONFIG)

pytest: build
	$(PY) -m pytest -q tests

# the margins, pytest and the whole sign-off run all run; the target fails when one of them fails
# (the margins only by a crash or an unreadable layout), and the pending list is printed last.
test: build
	@status=0; \
	$(PY) -m wolcellkit.layout.margins || status=1; \
	$(PY) -m pytest -q tests || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "== signoff/pending: open items =="; \
	grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'; \
	exit $$status

# Studies outside CI (studies/*/README.md says what each shows).
studies: netlists layouts $(VENV)/.plotting
	$(MAKE) -C studies/review_cases
	$(MAKE) -C studies/sizing
	$(MAKE) -C studies/leakage
	$(MAKE) -C studies/pattern

# Mismatch samples of the snm bench at tt, then their summary. The summary runs even when a sample
# misses its row, because the worst sample is what it reports; the target fails if either step fails.
N = 300
MC_RUNS := build/signoff/wolcellkit.sim.snm/spec/snm

mc: build
	@status=0; \
	signoff sim $(CONFIG) snm --samples $(N) || status=1; \
	$(PY) -m wolcellkit.measure.mc $(MC_RUNS) || status=1; \
	exit $$status

pending:
	@grep -v '^#' signoff/pending | grep -v '^[[:space:]]*$$'

clean:
	rm -rf build

# The release bars: refused while signoff/pending holds a row.
release: build
	@if grep -v '^#' signoff/pending | grep -q '[^[:space:]]'; then \
	    echo "release: signoff/pending still holds rows; no release"; exit 1; fi
	signoff run $(CONFIG) --release

# studies/sizing/energy: candidate sizes of sram8t, drawn, checked and simulated in a worktree of their own
#   make -C studies/sizing/energy worktree WORKTREE=/abs/path   a detached worktree at HEAD with the venvs and views
#   make -C studies/sizing/energy run WORKTREE=/abs/path        every candidate, or ONLY=name,name
#   make -C studies/sizing/energy table WORKTREE=/abs/path      results.md from those runs
#   make -C studies/sizing/energy test

ROOT   := ../../..
TOP    := $(abspath $(ROOT))
PYTHON := PYTHONPATH=src .venv/bin/python
SCRIPT := studies/sizing/energy/candidates.py

.PHONY: all check-worktree worktree test run table

all: test run table

check-worktree:
	@case "$(WORKTREE)" in /*) ;; *) echo "WORKTREE must be an absolute path"; exit 1;; esac

# signoff's drc and lvs judge every cell of the library, so the other cells' views are copied in
worktree: check-worktree
	git -C $(TOP) worktree add --detach $(WORKTREE) HEAD
	ln -s $(TOP)/.venv $(WORKTREE)/.venv
	ln -s $(TOP)/.venv-hdl $(WORKTREE)/.venv-hdl
	mkdir -p $(WORKTREE)/build
	cp -r $(TOP)/build/gds $(TOP)/build/netlist $(WORKTREE)/build/

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q studies/sizing/energy

run: check-worktree
	cd $(ROOT) && $(PYTHON) $(SCRIPT) run --worktree $(WORKTREE) $(if $(ONLY),--only $(ONLY))

table: check-worktree
	cd $(ROOT) && $(PYTHON) $(SCRIPT) table --worktree $(WORKTREE)

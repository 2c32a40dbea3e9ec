ROOT   := ../..
PYTHON := PYTHONPATH=src .venv/bin/python
PERIOD := 6.6n
# at ss, -40 C the operating point of the block can fail to converge without a shunt on every node
RSHUNT := 1e12
# more options of study.py, such as --schematics
OPTIONS :=

.PHONY: all check-kit test run clean

all: test run

check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set"; exit 1; }

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_pattern.py studies/pattern

run: check-kit
	cd $(ROOT) && $(PYTHON) studies/pattern/study.py --period $(PERIOD) --rshunt $(RSHUNT) $(OPTIONS)

clean:
	rm -rf $(ROOT)/build/studies/pattern

PYTHON ?= python3
VENV ?= .venv
# the tree's own package, even where the venv's editable install names another copy
TOOL = PYTHONPATH=src $(VENV)/bin/python -m cauldron_lna.cli
ARRAYS = designs/arrays.toml
DESIGN = designs/lna.toml
SIZING = build/lna/sizing.json
CONFIG = signoff/lna.toml
export OMP_NUM_THREADS = 1

.PHONY: all build sizing netlists layouts signoff test clean

all: build signoff

build: sizing netlists layouts

sizing: $(VENV)/installed
	$(TOOL) size --design $(DESIGN) --out $(SIZING)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: sizing
	$(TOOL) netlist --arrays $(ARRAYS) --sizing $(SIZING) --out build/spice

layouts: sizing
	$(TOOL) layout --arrays $(ARRAYS) --sizing $(SIZING) --out build/gds

signoff:
	signoff run $(CONFIG)

test: build
	$(VENV)/bin/python -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build

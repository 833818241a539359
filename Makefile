PYTHON ?= python3
VENV ?= .venv
# the tree's own package, even where the venv's editable install names another copy
TOOL = PYTHONPATH=src $(VENV)/bin/python -m cauldron_lna.cli
ARRAYS = designs/arrays.toml
DESIGN = designs/lna.toml
SIZING = build/lna/sizing.json
CONFIG = signoff/lna.toml
export OMP_NUM_THREADS = 1
# pip's new-release notice, in the venv's own pip and in the build it starts for the editable install
export PIP_DISABLE_PIP_VERSION_CHECK = 1

.PHONY: all build inputs sizing netlists layouts signoff test clean

all: build signoff

build: sizing netlists layouts

# the design targets and the array description are read whole before the sizer's search starts
inputs: $(VENV)/installed
	$(TOOL) check --design $(DESIGN) --arrays $(ARRAYS)

sizing: inputs
	$(TOOL) size --design $(DESIGN) --out $(SIZING)

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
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

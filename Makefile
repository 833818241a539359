PYTHON ?= python3
VENV ?= .venv
TOOL = $(VENV)/bin/cauldron-lna
ARRAYS = designs/arrays.toml
CONFIG = signoff/lna.toml
export OMP_NUM_THREADS = 1

.PHONY: all build netlists layouts signoff test clean

all: build signoff

build: netlists layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlists: $(VENV)/installed
	$(TOOL) netlist --arrays $(ARRAYS) --out build/spice

layouts: $(VENV)/installed
	$(TOOL) layout --arrays $(ARRAYS) --out build/gds

signoff:
	signoff run $(CONFIG)

test: build
	$(VENV)/bin/python -m pytest -q
	$(MAKE) signoff

clean:
	rm -rf build

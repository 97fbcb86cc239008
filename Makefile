PYTHON ?= python3

.DEFAULT_GOAL := all
.PHONY: all cells netlist layout signoff test clean

all: signoff

# The committed netlists; sign-off holds them equal to the ones that netlist builds.
cells:
	$(PYTHON) -m filmek netlist

netlist:
	$(PYTHON) -m filmek netlist --out build/cells

layout: netlist
	$(PYTHON) -m filmek tile

signoff: layout
	signoff run signoff/memcap.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

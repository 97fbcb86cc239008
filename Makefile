PYTHON ?= python3

.DEFAULT_GOAL := all
.PHONY: all cells doc netlist layout signoff test clean

all: signoff

# The committed netlists; sign-off holds them equal to the ones that netlist builds.
cells:
	$(PYTHON) -m filmek netlist

# The committed device tables, held equal to the built ones in the same way.
doc:
	$(PYTHON) -m filmek devices

netlist:
	$(PYTHON) -m filmek netlist --out build/cells
	$(PYTHON) -m filmek devices --out build/doc

layout: netlist
	$(PYTHON) -m filmek tile

signoff: layout
	signoff run signoff/memcap.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

PYTHON ?= python3

.DEFAULT_GOAL := all
.PHONY: all cells doc cases luts netlist layout signoff test clean

all: signoff

# The committed netlists; sign-off holds them equal to the ones that netlist builds.
cells:
	$(PYTHON) -m filmek netlist

# The committed device tables, held equal to the built ones in the same way.
doc:
	$(PYTHON) -m filmek devices

# The lookup tables over devices, corners and temperatures, and the mismatch fit; build output only.
luts:
	$(PYTHON) -m filmek luts
	$(PYTHON) -m filmek mismatch

# The small table of the unit tests, committed.
cases:
	$(PYTHON) -m filmek luts --small --corners tt --temperatures 27 --out tests/cases/luts
	rm -rf tests/cases/luts/run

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

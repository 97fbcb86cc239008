PYTHON ?= python3

# numpy and scipy run one thread a process, as ngspice does; more only contend on small arrays.
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.DEFAULT_GOAL := all
.PHONY: all sizes cells doc cases luts size netlist layout signoff test clean

all: signoff

# The committed sizes, with the sizer's figures beside them; sign-off holds them equal to the ones that size builds.
sizes: size
	cp build/filmek/sizes.toml designs/memcap/sizes.toml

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

# The OTA sized from the tables, and its predicted transconductance for the tuning bench; build output only.
size:
	$(PYTHON) -m filmek size --out build/filmek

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

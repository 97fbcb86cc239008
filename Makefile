PYTHON ?= python3
FILMEK = $(PYTHON) -m filmek

# numpy and scipy run one thread a process, as ngspice does; more only contend on small arrays.
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.DEFAULT_GOAL := all
.PHONY: all sizes cells doc cases luts size netlist layout signoff test clean packages test-packages

all: signoff

# PYTHON PACKAGES
# Installed from PyPI only where the interpreter lacks them.
PIP = $(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore

packages:
	@$(PYTHON) -c 'import numpy, scipy' 2>/dev/null || $(PIP) numpy scipy

test-packages: packages
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PIP) pytest

# BUILD OUTPUT
# The tables and the fit are remade when the code that writes them changes, the sizes when the tables or targets do.
TABLES = build/luts/mismatch.toml
SIZED = build/filmek/sizes.toml

$(TABLES): filmek/luts.py filmek/passives.py filmek/mismatch.py filmek/spice.py filmek/kit.py | packages
	$(FILMEK) luts
	$(FILMEK) mismatch

$(SIZED): $(TABLES) designs/memcap/targets.toml $(wildcard filmek/size/*.py) filmek/design.py filmek/tile.py filmek/circuits.py | packages
	$(FILMEK) size --out build/filmek

# The lookup tables over devices, corners and temperatures, and the mismatch fit, made afresh.
luts: packages
	$(FILMEK) luts
	$(FILMEK) mismatch

# The OTA and the conveyor sized from the tables, and the OTA's predicted transconductance for the tuning bench.
size: $(TABLES)
	$(FILMEK) size --out build/filmek

netlist: packages
	$(FILMEK) netlist --out build/cells
	$(FILMEK) devices --out build/doc

layout: netlist
	$(FILMEK) tile

signoff: layout $(SIZED)
	signoff run signoff/memcap.toml

# COMMITTED VIEWS
# The committed sizes, with the sizer's figures beside them, and the port bench's elements; sign-off holds them equal
# to the ones that size builds.
sizes: size
	cp build/filmek/sizes.toml designs/memcap/sizes.toml
	cp build/filmek/port.param designs/memcap/port.param

# The committed netlists; sign-off holds them equal to the ones that netlist builds.
cells: packages
	$(FILMEK) netlist

# The committed device tables, held equal to the built ones in the same way.
doc: packages
	$(FILMEK) devices

# The small table of the unit tests.
cases: packages
	$(FILMEK) luts --small --corners tt --temperatures 27 --out tests/cases/luts
	rm -rf tests/cases/luts/run

# The conveyor's model tests read the full tables, and the port bench's tests extract the layouts, so both are built
# first.
test: test-packages $(TABLES) layout
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

PYTHON ?= python3

.DEFAULT_GOAL := all
.PHONY: all netlist layout signoff test clean

all: signoff

netlist:
	$(PYTHON) -m filmek netlist

layout: netlist
	$(PYTHON) -m filmek tile

signoff: layout
	signoff run signoff/memcap.toml

test:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

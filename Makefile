# Ithaca ECL cell library

PYTHON ?= python3
CELLS ?= ecl_latch_noef
export PDK_ROOT ?= /opt/pdk

.PHONY: cells signoff test unit

cells:
	$(PYTHON) -m ithaca build -j 2 $(CELLS)

signoff: cells
	signoff run signoff/ecl.toml

unit:
	$(PYTHON) -m pytest -q tests

test: unit cells
	signoff run signoff/ecl.toml

# Ithaca ECL cell library

SHELL := /bin/bash
PYTHON ?= python3
CELLS ?= ecl_latch_noef ecl_latch_ef ecl_xor2 bias_tail
export PDK_ROOT ?= /opt/pdk

# run a step and print its wall time
timed = start=$$SECONDS; $(2); status=$$?; echo "== $(1) took $$((SECONDS - start)) s"; exit $$status

.PHONY: cells views spacing signoff test unit

cells:
	@$(call timed,cell build,$(PYTHON) -m ithaca build -j 2 $(CELLS))

# rebuild and copy the LEF views into lef/ for a commit
views:
	$(PYTHON) -m ithaca build -j 2 --install $(CELLS)

# signoff's drc passes two wide lines too close (M1.e, Mn.e), so we test them here
spacing: cells
	@$(call timed,spacing,$(PYTHON) -m ithaca.spacing $(CELLS:%=build/gds/%.gds))

signoff: cells
	@$(call timed,signoff run,signoff run signoff/ecl.toml)

unit:
	@$(call timed,unit tests,$(PYTHON) -m pytest -q tests)

test: unit spacing signoff

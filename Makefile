SPEC ?= specs/cscg_5mhz.tcl
HEIMAP = bin/heimap
JOBS ?= $(shell nproc)

.PHONY: all size netlist layout views tables wiring test signoff clean

all: layout

size:
	$(HEIMAP) size $(SPEC)

netlist: size
	$(HEIMAP) netlist

layout: netlist
	$(HEIMAP) layout

# Committed netlists are refreshed from the build with make views, and signoff's
# rebuilt check holds them equal to what CI builds, cscg.spice among them. The
# check wants every built netlist committed, so the stand-ins' netlists are
# committed too until the real logic and init switch replace them.
views: netlist
	cp build/cells/*.spice cells/

tables:
	$(HEIMAP) tables

# The wiring tables come from the extraction of the layouts. The sampler's
# release estimate and the whole cell's pedestal in heimap size read them, so
# they are refreshed whenever a layout changes, and CI holds them equal to a
# fresh extraction.
wiring: layout views
	signoff extract signoff/cscg.toml cscg_sampler --to build/extracted
	$(HEIMAP) wiring cscg_sampler build/extracted/cscg_sampler.spice
	signoff extract signoff/cscg.toml cscg --to build/extracted
	$(HEIMAP) wiring cscg build/extracted/cscg.spice

# The test files run apart, as many at once as the machine has cores unless
# JOBS says otherwise.
test:
	tclsh tests/all.tcl -jobs $(JOBS)
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/cscg.toml

clean:
	rm -rf build

SPEC ?= specs/cscg_5mhz.tcl
HEIMAP = bin/heimap
JOBS ?= $(shell nproc)

.PHONY: all size netlist layout views tables wiring test signoff long mc clean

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

# The map bench outside CI: the long form with 12 calibration levels and 512
# measured updates, and more mismatch samples, each printing the precision
# with the tt calibration reused.
RUNS ?= 40
CORNERS ?= tt,ss,ff
MAP_AT = --at map=tent --at bits=0 --at rate_mhz=5

long: all
	HEIMAP_MAP_FORM=long signoff sim signoff/cscg.toml map --corner $(CORNERS) --samples 0 $(MAP_AT)

mc: all
	HEIMAP_MAP_FORM=mc signoff sim signoff/cscg.toml map --corner $(CORNERS) --samples $(RUNS) $(MAP_AT)

clean:
	rm -rf build

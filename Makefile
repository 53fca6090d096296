SPEC ?= specs/cscg_5mhz.tcl
HEIMAP = bin/heimap

.PHONY: all size netlist layout views tables test signoff clean

all: layout

size:
	$(HEIMAP) size $(SPEC)

netlist: size
	$(HEIMAP) netlist

layout: netlist
	$(HEIMAP) layout

# Committed netlists are refreshed from the build with make views, and signoff's
# rebuilt check holds them equal to what CI builds.
views: netlist
	cp build/cells/*.spice cells/

tables:
	$(HEIMAP) tables

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/cscg.toml

clean:
	rm -rf build

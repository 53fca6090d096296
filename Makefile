SPEC ?= specs/cscg_5mhz.tcl
HEIMAP = bin/heimap

.PHONY: all size netlist layout tables test signoff clean

all: layout

size:
	$(HEIMAP) size $(SPEC)

netlist: size
	$(HEIMAP) netlist

layout: netlist
	$(HEIMAP) layout

tables:
	$(HEIMAP) tables

test:
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/cscg.toml

clean:
	rm -rf build

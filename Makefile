# Pauro build and checks

override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

TCLSH ?= tclsh

.PHONY: netlist layout signoff test clean

netlist:
	$(TCLSH) xschem/netlist.tcl

# the layout reads device sizes from the netlist
layout: netlist
	sh layout/build.sh

signoff: netlist layout
	signoff run signoff/lna_feedback.toml

test:
	$(TCLSH) tests/run.tcl

clean:
	rm -rf build

# Pauro build and checks

override PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK PDK_ROOT

TCLSH ?= tclsh
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: netlist layout layout-rule signoff test clean

netlist:
	$(TCLSH) xschem/netlist.tcl

# the layout reads device sizes from the netlist
layout: netlist
	sh layout/build.sh

# guard ring and sink row, on the GDS that make layout wrote
layout-rule:
	$(PYTHON_EXE) layout/rules.py build/layout/lna_feedback.gds

# the kit's LU.b and wide-line spacing, measured by our own script
.PHONY: kit-rules
kit-rules: layout
	$(PYTHON_EXE) layout/kit_rules.py build/layout/lna_feedback.gds

signoff: netlist layout layout-rule kit-rules
	signoff run signoff/lna_feedback.toml

test:
	$(TCLSH) tests/run.tcl

.PHONY: model
model:
	sh model/build.sh

clean:
	rm -rf build

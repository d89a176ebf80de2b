TCLSH ?= tclsh

.PHONY: all netlist ctrl main test crossings layout clean

all: netlist ctrl

netlist:
	$(TCLSH) scripts/netlist.tcl

ctrl:
	$(TCLSH) scripts/ctrl.tcl

main: all
	$(TCLSH) scripts/main.tcl

test: all
	$(TCLSH) scripts/test.tcl

crossings: all
	$(TCLSH) scripts/crossings.tcl

layout:
	$(TCLSH) scripts/layout.tcl

clean:
	rm -rf build

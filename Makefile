TCLSH ?= tclsh

.PHONY: all netlist ctrl main test clean

all: netlist ctrl

netlist:
	$(TCLSH) scripts/netlist.tcl

ctrl:
	$(TCLSH) scripts/ctrl.tcl

main: all
	$(TCLSH) scripts/main.tcl

test: all
	$(TCLSH) scripts/test.tcl

clean:
	rm -rf build

TCLSH ?= tclsh

.PHONY: all netlist ctrl main test crossings layout layout-figure flow logic noise review-load hold-release untrimmed charge-record efficiency figures clean

all: netlist ctrl layout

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

layout-figure:
	$(TCLSH) scripts/layout.tcl figure

flow:
	$(TCLSH) flow/flow.tcl

logic:
	$(TCLSH) scripts/logic.tcl

noise: all
	$(TCLSH) scripts/records.tcl noise

review-load: all
	$(TCLSH) scripts/records.tcl review-load

hold-release: all
	$(TCLSH) scripts/records.tcl hold-release

untrimmed: all
	$(TCLSH) scripts/records.tcl untrimmed

charge-record: all
	$(TCLSH) scripts/records.tcl charge-record

efficiency: all
	$(TCLSH) scripts/records.tcl efficiency

figures:
	$(TCLSH) scripts/figures.tcl $(RUN)

clean:
	rm -rf build

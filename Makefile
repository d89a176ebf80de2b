TCLSH ?= tclsh

# Every ngspice run loads a calloc with slack after each block, since ngspice 45 writes past a
# state vector at the start of each transient that holds XSPICE bridges (scripts/ngspice_pad.c)
SPICE := LD_PRELOAD=$(CURDIR)/build/lib/ngspice_pad.so

.PHONY: all netlist ctrl pad main test crossings layout layout-figure flow logic noise review-load hold-release untrimmed charge-record efficiency figures clean

all: netlist ctrl pad layout

netlist:
	$(TCLSH) scripts/netlist.tcl

ctrl:
	$(TCLSH) scripts/ctrl.tcl

pad:
	$(TCLSH) scripts/pad.tcl

main: all
	$(SPICE) $(TCLSH) scripts/main.tcl

test: all
	$(SPICE) $(TCLSH) scripts/test.tcl

crossings: all
	$(SPICE) $(TCLSH) scripts/crossings.tcl

layout:
	$(TCLSH) scripts/layout.tcl

layout-figure:
	$(TCLSH) scripts/layout.tcl figure

flow:
	$(TCLSH) flow/flow.tcl

logic:
	$(TCLSH) scripts/logic.tcl

noise: all
	$(SPICE) $(TCLSH) scripts/records.tcl noise

review-load: all
	$(SPICE) $(TCLSH) scripts/records.tcl review-load

hold-release: all
	$(SPICE) $(TCLSH) scripts/records.tcl hold-release

untrimmed: all
	$(SPICE) $(TCLSH) scripts/records.tcl untrimmed

charge-record: all
	$(SPICE) $(TCLSH) scripts/records.tcl charge-record

efficiency: all
	$(SPICE) $(TCLSH) scripts/records.tcl efficiency

figures:
	$(TCLSH) scripts/figures.tcl $(RUN)

clean:
	rm -rf build

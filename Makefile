# gustharvest: every target runs a Tcl script under tcl/ or tests/

CORNER ?= tt
VOC ?= 1.2
CODE ?=
BENCH ?= coldstart

export TMPDIR ?= /tmp

.PHONY: all netlist ctrl ctrl-check coldstart flip sim test tcltest signoff layout model datasheet clean

all: netlist

netlist: ctrl-check
	tclsh tcl/netlist.tcl

# the committed controller netlist must be what the RTL synthesises to now
ctrl-check:
	mkdir -p build/synth
	yosys -q -c synth/ctrl.tcl -l build/synth/ctrl.log
	tclsh tcl/cells2spice.tcl build/synth/ctrl.v build/synth/ctrl.spice
	cmp build/synth/ctrl.spice spice/ctrl.spice

# regenerates the committed controller netlist from the RTL
ctrl:
	mkdir -p build/synth
	yosys -q -c synth/ctrl.tcl -l build/synth/ctrl.log
	tclsh tcl/cells2spice.tcl build/synth/ctrl.v spice/ctrl.spice

coldstart: netlist
	tclsh tcl/sim.tcl coldstart $(CORNER) voc=$(VOC)

flip: netlist
	tclsh tcl/flip.tcl $(CORNER) $(VOC) $(CODE)

sim: netlist
	tclsh tcl/sim.tcl $(BENCH) $(CORNER)

tcltest:
	tclsh tests/all.tcl

signoff: netlist
	tclsh tcl/signoff.tcl

test: tcltest signoff

# draws the core, then DRC, LVS and extraction of each drawn block
layout: netlist
	tclsh tcl/layout.tcl

model datasheet:
	tclsh tcl/not_built.tcl $@

clean:
	rm -rf build

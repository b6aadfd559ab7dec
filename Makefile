# gustharvest: every target runs a Tcl script under tcl/ or tests/

CORNER ?= tt
VOC ?= 1.2
VSTORE ?= 2.5
CODE ?=
BENCH ?= coldstart

export TMPDIR ?= /tmp

.PHONY: all netlist ctrl ctrl-check logic coldstart flip quiescent resume sim crossed stress test tcltest signoff layout flow model datasheet clean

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

# controller testbench and reset test in Icarus, on the RTL and its synthesised netlist
logic:
	tclsh tcl/logic.tcl

coldstart: netlist
	tclsh tcl/coldstart.tcl $(CORNER) $(VOC)

flip: netlist
	tclsh tcl/flip.tcl $(CORNER) $(VOC) $(CODE)

quiescent: netlist
	tclsh tcl/quiescent.tcl $(CORNER)

# harvesting resumes after the transducer has stood still and discharged; a hand run outside the sign-off
resume: netlist
	tclsh tcl/resume.tcl $(CORNER) $(VSTORE)

sim: netlist
	tclsh tcl/sim.tcl $(BENCH) $(CORNER)

# each block's shortest bench at the crossed corners of tcl/corner.tcl, outside CI; writes doc/crossed.md
JOBS ?= 3
crossed: netlist
	tclsh tcl/crossed.tcl -jobs $(JOBS)

# device voltages of the power path in mode 2 at VS = 3.0 V; the deck's probes must match the schematics
stress: netlist
	tclsh tcl/stress_probes.tcl -check
	tclsh tcl/sim.tcl stress_path $(CORNER) vstore=3.0

tcltest: netlist
	tclsh tests/all.tcl

signoff: netlist
	tclsh tcl/signoff.tcl

test: tcltest signoff

# draws the core, then DRC, LVS and extraction of each drawn block
layout: netlist
	tclsh tcl/layout.tcl

# places and routes the controller with OpenROAD-flow-scripts and times it at the slow and fast corners
flow:
	tclsh tcl/flow.tcl

# block runs and the flip at one corner, then the Verilog-A model and its records
model: netlist
	mkdir -p build/model
	tclsh tcl/model.tcl $(CORNER)

# doc/datasheet from the last sign-off run and the last make model
datasheet:
	tclsh tcl/datasheet.tcl

clean:
	rm -rf build

# Loop-break copies of a subcircuit for loop-gain benches
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl run.tcl]
set handle [open [file join $root tests cases open_loop amp.spice]]
set netlist [read $handle]
close $handle

proc opened {args} {
    set lines [split [run::open_copy $::netlist amp {*}$args amp_open] \n]
    return $lines
}

test open-gate "only the named device's gate moves, and both ends of the break become ports" -body {
    set lines [opened XM1 2 fb fb_gate]
    list [lindex $lines 0] [lsearch -inline -regexp $lines {^XM1 }] [lsearch -inline -regexp $lines {^XR1 }] \
        [lsearch -inline -regexp $lines {^XC1 }] [lindex $lines end]
} -result {{.subckt amp_open in out vdd gnd fb fb_gate} {XM1 d fb_gate tail gnd sg13_hv_nmos w=4u l=1u ng=1 m=1} {XR1 out fb gnd rhigh w=0.5e-6 l=50e-6 m=1 b=9} {XC1 fb gnd cparasitic C=5f} {.ends amp_open}}

test open-rest-kept "every other line of the cell is kept, a continued line joined, and the next cell left out" -body {
    set lines [opened XM1 2 fb fb_gate]
    list [llength $lines] [lsearch -inline -regexp $lines {^XM4 }] [lsearch -regexp $lines {^\.subckt other}]
} -result {9 {XM4 out d vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1} -1}

test open-drain "another terminal can be taken off its net, and the same net on the device's other terminals stays" -body {
    lsearch -inline -regexp [opened XM3 1 d d_drain] {^XM3 }
} -result {XM3 d_drain d vdd vdd sg13_hv_pmos w=2u l=1u ng=1 m=1}

test open-wrong-net "a terminal on another net fails" -body {
    opened XM2 2 fb fb_gate
} -returnCodes error -result {terminal 2 of XM2 is on in, not fb}

test open-no-device "a device that the cell does not hold fails" -body {
    opened XM9 2 fb fb_gate
} -returnCodes error -result {no device XM9 in amp}

test open-port "a net that is a port already fails" -body {
    opened XM2 2 in in_gate
} -returnCodes error -result {in is a port of amp already}

test open-node-taken "a new node name that the cell uses already fails" -body {
    opened XM1 2 fb tail
} -returnCodes error -result {tail is a node of amp already}

test open-no-cell "a cell that the netlist does not hold fails" -body {
    run::open_copy $netlist nosuch XM1 2 fb fb_gate nosuch_open
} -returnCodes error -result {no subcircuit nosuch in the netlist}

test open-no-ends "a cell cut off before its .ends fails" -body {
    run::open_copy [string range $netlist 0 [string first XM5 $netlist]-1] amp XM1 2 fb fb_gate amp_open
} -returnCodes error -result {subcircuit amp has no .ends}

test open-compose "a deck that instantiates a loop-break copy gets it from the netlists it includes" -setup {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gustharvest-open-test-[pid]]
    file mkdir $work
    set handle [open [file join $work bench.sp] w]
    puts $handle "title\nXldo vs vdd 0 vref ibl rdy rdyvs hold fb fb_gate gh_ldo_open\nVinj fb_gate fb dc 0 ac 1\n.end"
    close $handle
} -body {
    set deck [run::compose [file join $work bench.sp] "* header" ".include [file join $root build netlist gh_ldo.spice]" {}]
    list [regexp -line {^\.subckt gh_ldo_open VS VDD GND VREF IBIAS RDY RDYVS HOLD FB FB_GATE$} $deck] \
        [regexp -line {^XMNF DG FB_GATE TAIL GND } $deck] [regexp -line {^\.ends gh_ldo_open$} $deck]
} -cleanup {
    file delete -force $work
} -result {1 1 1}

cleanupTests

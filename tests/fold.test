# Folding of extracted fingers into one instance with m
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl run.tcl]
set case [file join $root tests cases fold fingers.spice]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gustharvest-fold-test-[pid]]
file mkdir $work

proc folded {} {
    set out [file join $::work folded.spice]
    run::fold_fingers $::case $out
    set handle [open $out]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

test fold-three "three fingers on the same nets, one of them with drain and source swapped, give m=3" -body {
    lsearch -all -inline -regexp [folded] {^X0 }
} -result {{X0 a g s s sg13_hv_nmos w=10u l=0.45u ad=3.4p pd=20.68u as=3.4p ps=20.68u m=3}}

test fold-unequal-ends "fingers whose drain and source geometry differ stay apart when swapped" -body {
    llength [lsearch -all -regexp [folded] {^X[34] }]
} -result 2

test fold-own-m "an instance that already has m is kept as written" -body {
    llength [lsearch -all -regexp [folded] {^X[56] .* m=2$}]
} -result 2

test fold-other-lines "every line that is not a finger is kept in its place" -body {
    set lines [folded]
    list [lindex $lines 0] [lindex $lines 1] [lsearch -inline -regexp $lines {^R0 }] [lindex $lines end]
} -result {{* two-finger and swapped-finger devices as Magic writes them} {.subckt cell a b g s vs} {R0 a b 1k} .ends}

test fold-missing "a missing netlist fails" -body {
    run::fold_fingers [file join $work none.spice] [file join $work out.spice]
} -returnCodes error -match glob -result "cannot read *"

file delete -force $work
cleanupTests

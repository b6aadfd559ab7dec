#!/usr/bin/env tclsh
# A whole-IP deck in segments, with its own measures on the stitched record
#   sign-off:  tclsh tcl/stepped.tcl BENCH   (corner, header, netlist and parameters from the SIGNOFF_ variables)
#   hand runs go through tcl/sim.tcl, which does the same

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run measure segment wholeip} { source [file join $root tcl $name.tcl] }

if {[llength $argv] != 1 || ![info exists ::env(SIGNOFF_DIR)]} { run::fail stepped "usage under sign-off: tclsh tcl/stepped.tcl BENCH" }
set bench [lindex $argv 0]
set deck [file join $root benches $bench.sp]
if {![file exists $deck]} { run::fail stepped "no bench deck benches/$bench.sp" }
set setting [run::setting stepped "" ""]
dict with setting {}
set text [run::compose $deck $header $includes $params]
set ip [wholeip::instance $text]
if {$ip eq ""} { run::fail stepped "benches/$bench.sp does not instantiate the top" }
if {[catch {
    set result [segment::run [file join $dir segments] $text [wholeip::options $ip [list [dict get [segment::split_deck $text] tmax] 20e-3]]]
    set log [segment::post $dir $text [dict get $result record]]
} message]} { run::fail stepped $message }
dict for {name value} [run::figures $log] { puts "$name = $value" }
foreach key {segments tries windows steps} { puts "$key = [dict get $result $key]" }
puts [format "cpu_s = %.1f" [dict get $result cpu]]

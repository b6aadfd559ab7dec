#!/usr/bin/env tclsh
# Hand run of one bench deck at one corner: tclsh tcl/sim.tcl BENCH CORNER ?name=value ...?
# A deck that instantiates the top runs in segments, as the whole-IP benches do, and a block deck that
# stops early is run again with denser breakpoint trains, as tcl/block.tcl does.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl corner.tcl]
source [file join $root tcl run.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl segment.tcl]
source [file join $root tcl wholeip.tcl]

if {[llength $argv] < 2} { run::fail sim "usage: tclsh tcl/sim.tcl BENCH CORNER ?name=value ...?" }
lassign $argv bench cornerName
set deck [file join $root benches $bench.sp]
if {![file exists $deck]} { run::fail sim "no bench deck benches/$bench.sp" }
if {[catch {corner::header $cornerName} header]} { run::fail sim $header }

set params [corner::params $cornerName]
foreach item [lrange $argv 2 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> name value]} { run::fail sim "'$item' is not name=value" }
    run::check_number sim $name $value
    dict set params $name $value
}
if {[catch {run::netlist_includes} includes]} { run::fail sim $includes }

set tag [join [concat $cornerName [lmap item [lrange $argv 2 end] {string map {= _} $item}]] _]
set dir [file join $root build sim $bench $tag]
file delete -force $dir
set text [run::compose $deck $header $includes $params]
set ip [wholeip::instance $text]
if {$ip eq ""} {
    if {[catch {run::ngspice_dense $dir $text $bench} result]} { run::fail sim $result }
    set log [lindex $result 0]
} else {
    if {[catch {
        set result [segment::run $dir $text [wholeip::options $ip [list [dict get [segment::split_deck $text] tmax] 20e-3]]]
        set log [segment::post $dir $text [dict get $result record]]
    } message]} { run::fail sim $message }
}
dict for {name value} [run::figures $log] { puts "$name = $value" }
puts "log: $dir"

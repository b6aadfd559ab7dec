#!/usr/bin/env tclsh
# A block deck composed by run::compose, with any loop-break copy it instantiates; a transient that a
# decision stopped is run again with denser breakpoint trains
#   sign-off:  tclsh tcl/block.tcl BENCH   (corner, header, netlist and parameters from the SIGNOFF_ variables)
#   hand run:  tclsh tcl/block.tcl BENCH CORNER ?name=value ...?

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run} { source [file join $root tcl $name.tcl] }

if {[llength $argv] < 1 || (![info exists ::env(SIGNOFF_DIR)] && [llength $argv] < 2)} {
    run::fail block "usage: tclsh tcl/block.tcl BENCH ?CORNER name=value ...?"
}
set bench [lindex $argv 0]
set deck [file join $root benches $bench.sp]
if {![file exists $deck]} { run::fail block "no bench deck benches/$bench.sp" }
set cornerName [lindex $argv 1]
set tag [join [concat [list $cornerName] [lmap item [lrange $argv 2 end] {string map {= _} $item}]] _]
set setting [run::setting $bench $cornerName [file join $root build $bench $tag]]
dict with setting {}
foreach item [lrange $argv 2 end] {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $item -> name value]} { run::fail $bench "'$item' is not name=value" }
    run::check_number $bench $name $value
    dict set params $name $value
}

# on a stop, gaps and largest steps shorter by run::dense_factors than the deck gives
set text [run::compose $deck $header $includes $params]
if {[catch {run::ngspice_dense $dir $text $bench} result]} { run::fail $bench $result }
lassign $result log reruns
dict for {name value} [run::figures $log] { puts "$name = $value" }
puts "reruns = $reruns"

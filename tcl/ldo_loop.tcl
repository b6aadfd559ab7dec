#!/usr/bin/env tclsh
# LDO loop gain and phase margin, with the loop opened at the gate of the pair's feedback input
#   hand run:  tclsh tcl/ldo_loop.tcl CORNER ?vstore=V? ?iload=I?
#   sign-off:  tclsh tcl/ldo_loop.tcl   (corner, header, netlist, vstore and iload from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run} { source [file join $root tcl $name.tcl] }

if {![info exists ::env(SIGNOFF_DIR)] && [llength $argv] < 1} {
    run::fail ldo_loop "usage: tclsh tcl/ldo_loop.tcl CORNER ?vstore=V? ?iload=I?"
}
set cornerName [lindex $argv 0]
set tag [join [concat [list $cornerName] [lmap item [lrange $argv 1 end] {string map {= _} $item}]] _]
set setting [run::setting ldo_loop $cornerName [file join $root build ldo_loop $tag]]
dict with setting {}
foreach item [lrange $argv 1 end] {
    if {![regexp {^(vstore|iload)=(.+)$} $item -> name value]} { run::fail ldo_loop "'$item' is not vstore=V or iload=I" }
    run::check_number ldo_loop $name $value
    dict set params $name $value
}

set deck [run::compose [file join $root benches ldo_loop.sp] $header $includes $params]
if {[catch {run::ngspice $dir $deck} log]} { run::fail ldo_loop $log }
set figures [run::figures $log]
foreach name {pm_deg ugf_hz dc_gain_db vdd_op_v} {
    if {![dict exists $figures $name]} { run::fail ldo_loop "the deck printed no $name (see $dir/run.log)" }
    puts "$name = [dict get $figures $name]"
}

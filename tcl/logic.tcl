#!/usr/bin/env tclsh
# Controller testbench and reset test in Icarus, on the RTL and on its synthesised netlist

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl run.tcl]

# pulse generator timing of the bench runs: fire delay, width and hold-off in ns (codes 0 and 7)
set timings {
    code0 {fire_ns 2 width_ns 12935 holdoff_ns 660}
    code7 {fire_ns 50 width_ns 26865 holdoff_ns 250}
}

if {[info exists ::env(SIGNOFF_DIR)]} {
    set dir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
    file delete -force $dir
}
file mkdir $dir

foreach tool {iverilog vvp yosys timeout} {
    if {[auto_execok $tool] eq ""} { run::fail logic "$tool is not installed" }
}
if {![info exists ::env(PDK_ROOT)]} { run::fail logic "PDK_ROOT is not set" }
set cellDir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set cells [list [file join $cellDir sg13g2_stdcell.v] [file join $cellDir sg13g2_udp.v]]
foreach path $cells {
    if {![file exists $path]} { run::fail logic "no standard-cell model $path" }
}

# Synthesise the RTL as it is now with the project's own script. The script writes to build/synth under
# its working folder, so it runs in a folder of ours holding a copy of the RTL.
set synthDir [file join $dir synth]
file delete -force $synthDir
file mkdir [file join $synthDir rtl]
file copy [file join $root rtl ctrl.sv] [file join $synthDir rtl ctrl.sv]
if {[catch {exec sh -c "cd '$synthDir' && yosys -q -c '[file join $root synth ctrl.tcl]' -l yosys.log > yosys.out 2>&1"}]} {
    run::fail logic "synthesis failed (see $synthDir/yosys.log)"
}
set netlist [file join $synthDir build synth ctrl.v]
if {![file exists $netlist]} { run::fail logic "synthesis wrote no $netlist" }

set views [dict create \
    rtl [list [file join $root rtl ctrl.sv]] \
    netlist [concat [list $netlist] $cells]]
set bench [list [file join $root rtl tb tb_ctrl.sv] [file join $root rtl tb pulsegen_model.sv]]
set reset [list [file join $root rtl tb tb_ctrl_reset.sv]]

proc compile {dir name sources} {
    set image [file join $dir $name.vvp]
    set log [file join $dir $name.compile.log]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources >& $log}]} {
        run::fail logic "$name does not compile (see $log)"
    }
    return $image
}

# A run that never ends can only be a zero-delay loop, so the time limit is far above a normal run.
proc simulate {dir name image plusargs} {
    set log [file join $dir $name.log]
    if {[catch {exec timeout 600 vvp -n $image {*}$plusargs >& $log}]} {
        run::fail logic "$name failed (see $log)"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    return $text
}

# exactly one line "name = whole number" for each name
proc figures {name text names} {
    set values [dict create]
    foreach figure $names {
        set found [regexp -all -inline -line "^$figure = (\\d+)\$" $text]
        if {[llength $found] != 2} { run::fail logic "$name: no single '$figure = N' line in its log" }
        dict set values $figure [lindex $found 1]
    }
    if {[dict get $values checks] == 0} { run::fail logic "$name made no checks" }
    return $values
}

set failures 0
set unknownOutputs 0

dict for {view sources} $views {
    set image [compile $dir bench_$view [concat $bench $sources]]
    dict for {timing settings} $timings {
        set name bench_${view}_$timing
        set plusargs [lmap {key value} $settings {string cat + $key = $value}]
        set values [figures $name [simulate $dir $name $image $plusargs] {checks failures}]
        puts "$name: [dict get $values failures] failed of [dict get $values checks] checks"
        incr failures [dict get $values failures]
    }

    set name reset_$view
    set image [compile $dir $name [concat $reset $sources]]
    set values [figures $name [simulate $dir $name $image {}] {checks wrong_levels unknown_outputs}]
    puts "$name: [dict get $values unknown_outputs] unknown outputs and [dict get $values wrong_levels]\
        high outputs under reset in [dict get $values checks] looks"
    incr failures [dict get $values wrong_levels]
    incr unknownOutputs [dict get $values unknown_outputs]
}

puts "logs: $dir"
puts "failures = $failures"
puts "unknown_outputs = $unknownOutputs"

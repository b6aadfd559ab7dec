#!/usr/bin/env tclsh
# Cold start from zero charge in segments, then 20 ms of mode 2; and a plain full bridge of the same diodes
#   hand run:  tclsh tcl/coldstart.tcl CORNER ?VOC?
#   sign-off:  tclsh tcl/coldstart.tcl   (corner, header, netlist and voc from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run measure segment wholeip} { source [file join $root tcl $name.tcl] }

set code 4
set freq 200.0
set after 20e-3
set rdyLevel 0.6

if {![info exists ::env(SIGNOFF_DIR)] && ([llength $argv] < 1 || [llength $argv] > 2)} {
    run::fail coldstart "usage: tclsh tcl/coldstart.tcl CORNER ?VOC?"
}
lassign $argv cornerName voc
if {$voc eq ""} { set voc 1.2 }
run::check_number coldstart VOC $voc
set setting [run::setting coldstart $cornerName [file join $root build coldstart $cornerName-$voc]]
dict with setting {}
if {[dict exists $params voc]} { set voc [dict get $params voc] }
run::check_number coldstart VOC $voc
dict set params voc $voc

# Only V_OC = 1.2 V has rows after Rdy. At any other amplitude the row is the time to Rdy, so the run ends
# 1 ms after it and leaves mode 2 out.
set full [expr {$voc == 1.2}]
if {!$full} { set after 0.0 }
dict set params code $code
file mkdir $dir

# the plain full bridge of the same diodes never wakes, run first because it is short
set plainDeck [run::compose [file join $root benches plain_bridge.sp] $header $includes [dict create voc $voc]]
if {[catch {run::figures [run::ngspice [file join $dir plain_bridge] $plainDeck]} plain]} { run::fail coldstart "plain bridge: $plain" }
if {![dict exists $plain plain_bridge_vs_v]} { run::fail coldstart "the plain bridge printed no plain_bridge_vs_v" }
puts [format "plain_bridge_vs_v = %.4f" [dict get $plain plain_bridge_vs_v]]

# the pulse generator's width at the code, which every pulse of the run must keep
# Taken at 2.5 V of storage, since the one-shot runs from VDD: at 1.8 V the width is the same to 0.03 %.
# Below 2.5 V the deck's START at 2 us can come before the one-shot's bias has settled from the operating
# point (slow, 1.8 V: a 0.81 us pulse, and 25.3985 us with START at 20 us, against 25.3983 us at 2.5 V).
if {[catch {run::pulse_width [file join $dir width] $header $includes 2.5 $code} width]} {
    run::fail coldstart "pulse generator: $width"
}
puts [format "pulse_width_us = %.4f" [expr {$width * 1e6}]]

# the whole IP, its end moved to 20 ms after Rdy once RDY is up
proc until_after_rdy {after level state t} {
    if {![info exists ::tRdySeen] && [dict exists $state rdy] && [dict get $state rdy] > $level} {
        set ::tRdySeen $t
        return [dict create tstop [expr {$t + $after + 1e-3}]]
    }
    return {}
}
set deck [run::compose [file join $root benches coldstart.sp] $header $includes $params]
set ip [wholeip::instance $deck]
# Steps of up to 50 us before Rdy: at tt the Rdy decision came 34 us (0.015 %) later than with 20 us, for 12 % less CPU
set options [wholeip::options $ip {20e-6 20e-3} $width 50e-6]
dict set options update [list until_after_rdy $after $rdyLevel]
if {[catch {segment::run [file join $dir segments] $deck $options} result]} { run::fail coldstart $result }
set record [dict get $result record]
set times [measure::column $record time]

if {[catch {
    set tRdy [measure::time_to $times [measure::column $record v(rdy)] $rdyLevel]
} message]} {
    set last [lindex [measure::column $record v(vs)] end]
    run::fail coldstart [format "no Rdy within %.2f s, VS reached %.3f V" [lindex $times end] $last]
}
if {!$full} {
    wholeip::counts $result
    puts [format "t_rdy_s = %.6f" $tRdy]
    exit 0
}
set tEnd [expr {$tRdy + $after}]
if {[catch {
    set vsRdy [measure::value_at $times [measure::column $record v(vs)] $tRdy]
    set vsEnd [measure::value_at $times [measure::column $record v(vs)] $tEnd]
    lassign [measure::extremes $times [measure::column $record v(vdd)] $tRdy $tEnd] vddLow vddHigh
} message]} { run::fail coldstart $message }
set vddError [expr {100.0 * max(abs($vddHigh - 1.2), abs($vddLow - 1.2)) / 1.2}]

# largest voltage between the power pins
set across 0.0
foreach pair {{vp vn} {lx vn} {vs vp} {vs vn} {vs x} {m r} {yb vn} {lx 0}} {
    lassign $pair a b
    set first [measure::column $record v($a)]
    set second [expr {$b eq "0" ? [lrepeat [llength $first] 0.0] : [measure::column $record v($b)]}]
    foreach x $first y $second { set across [expr {max($across, abs($x - $y))}] }
}

# the circuit did its job after Rdy
lassign [wholeip::sequence $record $ip $freq $width] sequence faults

# the record for the datasheet: storage, VDD and RDY
set handle [open [file join $dir coldstart.csv] w]
puts $handle "time_s,vs_v,vdd_v,rdy_v"
foreach t $times vs [measure::column $record v(vs)] vdd [measure::column $record v(vdd)] rdy [measure::column $record v(rdy)] {
    puts $handle "$t,$vs,$vdd,$rdy"
}
close $handle

wholeip::counts $result
puts "pulses per zero of the current after mode 2: [dict get $sequence pulses_per_zero]"
puts "pulse starts from their zero of the current (us): [dict get $sequence pulse_from_zero_us]"
puts "pulse widths (us): [dict get $sequence pulse_widths_us]"
puts [format "t_rdy_s = %.6f" $tRdy]
puts [format "vdd_err_pct = %.3f" $vddError]
puts [format "mode2_rise_v = %.4f" [expr {$vsEnd - $vsRdy}]]
puts [format "vs_rdy_v = %.4f" $vsRdy]
puts [format "max_vds_v = %.3f" $across]
if {[llength $faults]} {
    foreach fault $faults { puts stderr "coldstart: $fault" }
    exit 1
}

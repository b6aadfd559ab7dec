#!/usr/bin/env tclsh
# Mode-2 quiescent power: the whole IP in segments, taken into mode 2 by two periods of vibration after
# Rdy, then left still, and its draw from the held storage averaged
#   hand run:  tclsh tcl/quiescent.tcl CORNER
#   sign-off:  tclsh tcl/quiescent.tcl   (corner, header, netlist and vstore from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run measure segment wholeip} { source [file join $root tcl $name.tcl] }

set code 4
set freq 200.0
set vibrating 2
set settle 5e-3
set averaged 10e-3
set rdyLevel 0.6

set setting [wholeip::held_setting quiescent $argv $code]
dict with setting {}

# still from the first zero of the transducer current two periods after Rdy
proc still_after_rdy {freq periods settle averaged level state t} {
    if {![info exists ::tStill] && [dict exists $state rdy] && [dict get $state rdy] > $level} {
        set half [expr {0.5 / $freq}]
        set ::tStill [expr {ceil(($t + $periods / $freq) / $half) * $half}]
        return [dict create tstop [expr {$::tStill + $settle + $averaged}] params [dict create tstill $::tStill]]
    }
    return {}
}
set deck [run::compose [file join $root benches quiescent.sp] $header $includes $params]
set ip [wholeip::instance $deck]
set options [wholeip::options $ip {20e-6 5e-3} $width]
dict set options update [list still_after_rdy $freq $vibrating $settle $averaged $rdyLevel]
if {[catch {segment::run [file join $dir segments] $deck $options} result]} { run::fail quiescent $result }
if {![info exists ::tStill]} { run::fail quiescent "RDY never rose" }
set record [dict get $result record]
set times [measure::column $record time]
set from [expr {$::tStill + $settle}]
set to [lindex $times end]

lassign [wholeip::sequence $record $ip $freq $width $::tStill] sequence faults
if {[catch {
    lassign [measure::extremes $times [measure::column $record v(xip.mode2_vs)] $from $to] modeLow modeHigh
    set vs [measure::average_product $times [measure::column $record v(vs)] [lrepeat [llength $times] 1.0] $from $to]
    set current [measure::average_product $times [measure::column $record i(vhold)] [lrepeat [llength $times] 1.0] $from $to]
} message]} { run::fail quiescent $message }
if {$modeLow < 0.5 * $vs} { lappend faults [format "the IP left mode 2 while still (MODE2_VS down to %.2f V)" $modeLow] }

wholeip::counts $result
puts "pulses per zero of the current after mode 2: [dict get $sequence pulses_per_zero]"
puts "pulse starts from their zero of the current (us): [dict get $sequence pulse_from_zero_us]"
puts "pulse widths (us): [dict get $sequence pulse_widths_us]"
puts [format "t_still_s = %.6f" $::tStill]
# the holding source sinks current from the storage when the IP draws, so its current is negative then
puts [format "p_q_uw = %.4f" [expr {-1e6 * $current * $vs}]]
if {[llength $faults]} {
    foreach fault $faults { puts stderr "quiescent: $fault" }
    exit 1
}

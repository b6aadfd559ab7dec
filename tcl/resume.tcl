#!/usr/bin/env tclsh
# Harvesting resumes: the whole IP in segments at a held 2.5 V storage, taken into mode 2 by two periods of
# vibration after Rdy, left still while the transducer discharges, and then vibrating again from zero
# amplitude; the IP must flip at every zero of the current once the amplitude is back and harvest again
#   hand run:  tclsh tcl/resume.tcl CORNER
#   sign-off:  tclsh tcl/resume.tcl   (corner, header, netlist and vstore from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run measure segment wholeip} { source [file join $root tcl $name.tcl] }

set code 4
set freq 200.0
set vibrating 2
# 200 ms of discharge is five time constants of the bench's 1 MOhm across C_P
set discharge 200e-3
# the amplitude ramps back over one period, then two periods at full amplitude, the last one averaged
set ramp 5e-3
set after 10e-3
set averaged 5e-3
set rdyLevel 0.6
# the harvested power row's limit, which the IP must reach again
set least_uw 60.0

set setting [wholeip::held_setting resume $argv $code]
dict with setting {}

# still from the first zero of the transducer current two periods after Rdy, vibrating again from the
# first zero after the discharge
proc resume_after_rdy {freq periods discharge ramp after level state t} {
    if {![info exists ::tStill] && [dict exists $state rdy] && [dict get $state rdy] > $level} {
        set half [expr {0.5 / $freq}]
        set ::tStill [expr {ceil(($t + $periods / $freq) / $half) * $half}]
        set ::tResume [expr {ceil(($::tStill + $discharge) / $half) * $half}]
        # the run ends a quarter period after a zero, so that a flip at that zero is whole in the record
        return [dict create tstop [expr {$::tResume + $ramp + $after + 0.5 * $half}] \
            params [dict create tstill $::tStill tresume $::tResume tramp $ramp]]
    }
    return {}
}
dict set params tramp $ramp
set deck [run::compose [file join $root benches resume.sp] $header $includes $params]
set ip [wholeip::instance $deck]
set options [wholeip::options $ip {20e-6 5e-3} $width]
dict set options update [list resume_after_rdy $freq $vibrating $discharge $ramp $after $rdyLevel]
if {[catch {segment::run [file join $dir segments] $deck $options} result]} { run::fail resume $result }
if {![info exists ::tStill]} { run::fail resume "RDY never rose" }
set record [dict get $result record]
set times [measure::column $record time]
set end [lindex $times end]
set half [expr {0.5 / $freq}]
set full [expr {$::tResume + $ramp}]

# the IP into mode 2 and flipping before the stop, as in the quiescent run
lassign [wholeip::sequence $record $ip $freq $width $::tStill] sequence faults

# after the stop: the flip at the stop's own zero may come or not, then none while still; during the
# ramp at most one for each zero; at full amplitude exactly one for each zero
set pulses [measure::pulses $times [measure::column $record v($ip.pulse)] 0.6]
set starts [lmap pulse $pulses {lindex $pulse 0}]
set still 0
foreach start $starts {
    if {$start >= $::tStill + 0.5 * $half && $start < $::tResume - 0.5 * $half} { incr still }
}
if {$still} { lappend faults "$still pulses while the transducer was still" }
lassign [measure::per_zero $starts $half [expr {$::tResume - 0.5 * $half}] [expr {$full - 0.5 * $half}]] - rampCounts
set index 0
foreach n $rampCounts {
    if {$n > 1} { lappend faults "$n pulses in the window of zero $index of the ramp" }
    incr index
}
lassign [measure::per_zero $starts $half [expr {$full - 0.5 * $half}] $end] - fullCounts
set index 0
foreach n $fullCounts {
    if {$n != 1} { lappend faults "$n pulses in the window of zero $index at full amplitude" }
    incr index
}
set resumed [lmap start $starts { expr {$start >= $::tResume - 0.5 * $half ? $start : [continue]} }]
set resumed [lmap x [measure::from_zero $resumed $half] { format %.1f [expr {$x * 1e6}] }]

if {[catch {
    lassign [measure::extremes $times [measure::column $record v(xip.mode2_vs)] $::tStill $end] modeLow modeHigh
    set vs [measure::average_product $times [measure::column $record v(vs)] [lrepeat [llength $times] 1.0] $::tStill $end]
    set watts [measure::average_product $times [measure::column $record v(vs)] [measure::column $record i(vhold)] \
        [expr {$end - $averaged}] $end]
    set vpn [lmap a [measure::column $record v(vp)] b [measure::column $record v(vn)] {expr {$a - $b}}]
    lassign [measure::extremes $times $vpn [expr {$::tResume - 1e-3}] $::tResume] lowStill highStill
} message]} { run::fail resume $message }
if {$modeLow < 0.5 * $vs} { lappend faults [format "the IP left mode 2 after the stop (MODE2_VS down to %.2f V)" $modeLow] }

wholeip::counts $result
puts [format "t_still_s = %.6f" $::tStill]
puts [format "t_resume_s = %.6f" $::tResume]
puts [format "vpn_before_resume_v = %.4f to %.4f" $lowStill $highStill]
puts "pulses per zero of the current before the stop: [dict get $sequence pulses_per_zero]"
puts "pulses while still: $still"
puts "pulses per zero of the current during the ramp: $rampCounts"
puts "pulses per zero of the current at full amplitude: $fullCounts"
puts "pulse starts from their zero of the current after the resumption (us): $resumed"
# the holding source sinks what the IP delivers, so its current is positive into its plus pin
puts [format "p_resume_uw = %.3f" [expr {$watts * 1e6}]]
if {$watts * 1e6 < $least_uw} { lappend faults [format "the IP harvests %.3f uW in the last period, under %.0f uW" [expr {$watts * 1e6}] $least_uw] }
if {[llength $faults]} {
    foreach fault $faults { puts stderr "resume: $fault" }
    exit 1
}

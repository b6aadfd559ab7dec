#!/usr/bin/env tclsh
# Flip trim search: one flip from rest at each code, then the whole IP's steady-state cycle in segments at
# the best
#   hand run:  tclsh tcl/flip.tcl CORNER VOC ?CODE?
#   sign-off:  tclsh tcl/flip.tcl   (corner, header, netlist, vstore and voc from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
foreach name {corner run measure segment wholeip} { source [file join $root tcl $name.tcl] }

set nominalCode 4
set startTime 2e-6
set settleTime 32e-6
set freq 200.0
set flips 6
set averagedPeriods 2

set codes {0 1 2 3 4 5 6 7}
set voc 2.0
set cornerName ""
if {![info exists ::env(SIGNOFF_DIR)]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} { run::fail flip "usage: tclsh tcl/flip.tcl CORNER VOC ?CODE?" }
    lassign $argv cornerName voc code
    if {[catch {corner::get $cornerName} message]} { run::fail flip $message }
    run::check_number flip VOC $voc
    if {$code ne ""} {
        run::check_code flip $code
        set codes [list $code]
    }
}
set setting [run::setting flip $cornerName [file join $root build flip $cornerName]]
dict with setting {}
if {[dict exists $params voc]} { set voc [dict get $params voc] }
set vstore [expr {[info exists ::env(SIGNOFF_DIR)] ? [dict get $params vstore] : 2.5}]
run::check_number flip VSTORE $vstore
file mkdir $dir

# one flip from rest at each code, with the pulse generator's own width at that code
set efficiency [dict create]
set widths [dict create]
foreach code $codes {
    if {[catch {
        set width [run::pulse_width [file join $dir width$code] $header $includes $vstore $code]
        lassign [run::one_flip [file join $dir code$code] $header $includes $vstore $code $startTime $settleTime $width] \
            value measured
    } message]} { run::fail flip $message }
    dict set efficiency $code $value
    dict set widths $code $width
    puts [format "code %d: flip %.1f %%, pulse %.3f us (pulse generator %.3f us)" $code $value \
        [expr {$measured * 1e6}] [expr {$width * 1e6}]]
}
set best [measure::best $efficiency]

# the search as a table, for the datasheet
set handle [open [file join $dir codes.csv] w]
puts $handle "code,eff_pct,pulse_us"
dict for {code value} $efficiency { puts $handle [format "%d,%.3f,%.4f" $code $value [expr {[dict get $widths $code] * 1e6}]] }
close $handle

# steady state at the best code: six flips after mode 2 begins
proc after_flips {ip flips freq state t} {
    if {![info exists ::tMode] && [dict exists $state $ip.mode2_vs] && [dict exists $state vs] \
            && [dict get $state $ip.mode2_vs] > 0.5 * [dict get $state vs]} {
        set half [expr {0.5 / $freq}]
        set ::tMode $t
        return [dict create tstop [expr {(ceil($t / $half) + $flips) * $half}]]
    }
    return {}
}
set width [dict get $widths $best]
set params [dict merge $params [dict create vstore $vstore voc $voc code $best]]
set deck [run::compose [file join $root benches flip_cycle.sp] $header $includes $params]
set ip [wholeip::instance $deck]
set options [wholeip::options $ip {20e-6 5e-3} $width]
dict set options update [list after_flips $ip $flips $freq]
if {[catch {segment::run [file join $dir cycle] $deck $options} result]} { run::fail flip "cycle at code $best: $result" }
if {![info exists ::tMode]} { run::fail flip "cycle at code $best: MODE2_VS never rose" }
set record [dict get $result record]
set times [measure::column $record time]
set end [lindex $times end]
lassign [wholeip::sequence $record $ip $freq $width] sequence faults
if {[catch {
    set watts [measure::average_product $times [measure::column $record v(vs)] [measure::column $record i(vhold)] \
        [expr {$end - $averagedPeriods / $freq}] $end]
} message]} { run::fail flip "cycle at code $best: $message" }

set across 0.0
foreach pair {{vp vn} {lx vn} {vs vp} {vs vn} {lx 0}} {
    lassign $pair a b
    set first [measure::column $record v($a)]
    set second [expr {$b eq "0" ? [lrepeat [llength $first] 0.0] : [measure::column $record v($b)]}]
    foreach x $first y $second { set across [expr {max($across, abs($x - $y))}] }
}

wholeip::counts $result
puts "pulses per zero of the current after mode 2: [dict get $sequence pulses_per_zero]"
puts "pulse starts from their zero of the current (us): [dict get $sequence pulse_from_zero_us]"
puts "pulse widths (us): [dict get $sequence pulse_widths_us]"
puts "best_code = $best"
puts [format "eff_pct = %.3f" [dict get $efficiency $best]]
# the holding source sinks what the IP delivers, so its current is positive into its plus pin
puts [format "p_net_uw = %.3f" [expr {$watts * 1e6}]]
if {[dict exists $efficiency $nominalCode]} {
    puts [format "eff_fixed_pct = %.3f" [dict get $efficiency $nominalCode]]
}
puts [format "max_vds_v = %.3f" $across]
if {[llength $faults]} {
    foreach fault $faults { puts stderr "flip: $fault" }
    exit 1
}

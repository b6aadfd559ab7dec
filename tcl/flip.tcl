#!/usr/bin/env tclsh
# Flip trim search: one flip from rest at each code, a steady-state cycle at the best
#   hand run:  tclsh tcl/flip.tcl CORNER VOC ?CODE?
#   sign-off:  tclsh tcl/flip.tcl   (corner, header and netlist from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl corner.tcl]
source [file join $root tcl run.tcl]
source [file join $root tcl measure.tcl]

set nominalCode 4
set startTime 2e-6
set settleTime 32e-6
set averagedPeriods 2

# where the run comes from
if {[info exists ::env(SIGNOFF_DIR)]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VSTORE} {
        if {![info exists ::env($name)]} { run::fail flip "$name is not set" }
    }
    set header ".include $::env(SIGNOFF_HEADER)"
    set includes ".include $::env(SIGNOFF_NETLIST)"
    set workDir $::env(SIGNOFF_DIR)
    set vstore $::env(SIGNOFF_VSTORE)
    set voc [expr {[info exists ::env(SIGNOFF_VOC)] ? $::env(SIGNOFF_VOC) : 2.0}]
    set codes {0 1 2 3 4 5 6 7}
} else {
    if {[llength $argv] < 2 || [llength $argv] > 3} { run::fail flip "usage: tclsh tcl/flip.tcl CORNER VOC ?CODE?" }
    lassign $argv cornerName voc code
    if {[catch {corner::header $cornerName} header]} { run::fail flip $header }
    run::check_number flip VOC $voc
    set codes {0 1 2 3 4 5 6 7}
    if {$code ne ""} {
        run::check_code flip $code
        set codes [list $code]
    }
    set vstore 2.5
    if {[catch {run::netlist_includes} includes]} { run::fail flip $includes }
    set workDir [file join $root build flip $cornerName]
    file delete -force $workDir
}
run::check_number flip VSTORE $vstore

# one flip from rest at each code
set efficiency [dict create]
foreach code $codes {
    set value [run::one_flip flip [file join $workDir code$code] $header $includes $vstore $code $startTime $settleTime]
    dict set efficiency $code $value
    puts [format "code %d: flip %.1f %%" $code $value]
}
set best [measure::best $efficiency]

# the search as a table, for the datasheet
set handle [open [file join $workDir codes.csv] w]
puts $handle "code,eff_pct"
dict for {code value} $efficiency { puts $handle [format "%d,%.3f" $code $value] }
close $handle

# steady state at the best code
set dir [file join $workDir cycle]
set params [dict create vstore $vstore voc $voc code $best]
set deck [run::compose [file join $root benches flip_cycle.sp] $header $includes $params]
if {[catch {run::ngspice $dir $deck} log]} { run::fail flip "cycle at code $best: $log" }
set cycleFigures [run::figures $log]
if {[catch {
    set wave [measure::read_raw [file join $dir cycle.raw]]
    set times [measure::column $wave time]
    set period [expr {1.0 / 200}]
    set end [lindex $times end]
    set watts [measure::average_product $times [measure::column $wave v(vs)] [measure::column $wave i(vhold)] \
        [expr {$end - $averagedPeriods * $period}] $end]
} message]} { run::fail flip "cycle at code $best: $message" }
if {![dict exists $cycleFigures max_vds_v]} { run::fail flip "the cycle printed no max_vds_v" }

# the holding source sinks what the IP delivers, so its current is positive into its plus pin
puts "best_code = $best"
puts [format "eff_pct = %.3f" [dict get $efficiency $best]]
puts [format "p_net_uw = %.3f" [expr {$watts * 1e6}]]
if {[dict exists $efficiency $nominalCode]} {
    puts [format "eff_fixed_pct = %.3f" [dict get $efficiency $nominalCode]]
}
puts "max_vds_v = [dict get $cycleFigures max_vds_v]"

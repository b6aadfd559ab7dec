#!/usr/bin/env tclsh
# Cycle-averaged model: block runs and the one-flip deck at one corner, then the Verilog-A model
#   hand run:  tclsh tcl/model.tcl CORNER   (also writes the start-up and power records)
#   sign-off:  tclsh tcl/model.tcl          (corner, header and netlist from the SIGNOFF_ variables)

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl corner.tcl]
source [file join $root tcl run.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl segment.tcl]

# circuit facts
set facts [dict create inductance 1e-3 quality 10 transducer_capacitance 40e-9 frequency 200 pump_capacitance 100e-9]
set storageCapacitance 470e-9
set storageLow 1.4
set storageHigh 3.0

# conditions of the rows and records
set flipLevel 2.5
set gainAmplitude 2.0
set startAmplitude 1.2
set code 4
set startTime 2e-6
set settleTime 32e-6
set catchLow 1e-3
set catchHigh 10e-3

# where the run comes from
if {[info exists ::env(SIGNOFF_DIR)]} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { run::fail model "$name is not set" }
    }
    set header ".include $::env(SIGNOFF_HEADER)"
    set workDir $::env(SIGNOFF_DIR)
    file mkdir $workDir
    set folded [file join $workDir folded.spice]
    if {[catch {run::fold_fingers $::env(SIGNOFF_NETLIST) $folded} message]} { run::fail model $message }
    set includes ".include $folded"
    set cornerName $::env(SIGNOFF_CORNER)
    set vdd $::env(SIGNOFF_VDD)
    set record 0
} else {
    if {[llength $argv] != 1} { run::fail model "usage: tclsh tcl/model.tcl CORNER" }
    set cornerName [lindex $argv 0]
    if {[catch {corner::header $cornerName} header]} { run::fail model $header }
    set vdd [dict get [corner::params $cornerName] vdd]
    if {[catch {run::netlist_includes} includes]} { run::fail model $includes }
    set workDir [file join $root build model $cornerName]
    file delete -force $workDir
    set record 1
}
run::check_number model VDD $vdd

# one block deck: its figures, or a stop naming the deck
proc block {name bench params wanted} {
    global root header includes workDir
    set deck [run::compose [file join $root benches $bench.sp] $header $includes $params]
    if {[catch {run::ngspice_dense [file join $workDir $name] $deck $bench} result]} { run::fail model "$name: $result" }
    set figures [run::figures [lindex $result 0]]
    set values {}
    foreach figure $wanted {
        if {![dict exists $figures $figure]} { run::fail model "$name printed no $figure" }
        lappend values [dict get $figures $figure]
    }
    return $values
}

# block runs at the corner
# The bench keeps its own storage levels whatever the corner's vstore: 2.5 V, where the agreement row and the
# flip deck hold VS, and both ends of the range that the gain sweeps, where the switch is measured as well.
# The bridge drop is taken at the transducer's mean current over a half cycle at V_OC = 2 V (4 f C_P V_OC).
set conductCurrent [expr {4 * [dict get $facts frequency] * [dict get $facts transducer_capacitance] * $gainAmplitude}]
lassign [block bridge bridge [dict create vdd $vdd vstore $flipLevel] vd_v] multiplierDrop
lassign [block diode model_diode \
    [dict create vstore $flipLevel iconduct $conductCurrent icatchlow $catchLow icatchhigh $catchHigh] \
    {conduct_drop_v catch_drop_low_v catch_drop_high_v}] bridgeDrop catchDropLow catchDropHigh
foreach level [list $storageLow $flipLevel $storageHigh] {
    lappend switchResistance [block sshi_$level sshi [dict create vdd $vdd vstore $level] ron_ohm]
}
lassign [block pulse model_pulse [dict create vstore $flipLevel code $code] {t_pulse_us iq_na repeat_v}] \
    pulseWidth pulseIdle pulseRepeat
lassign [block quiescent model_quiescent [dict create vstandby $storageLow vrun $flipLevel] {standby_ua iq_ua}] \
    standbyCurrent supplyCurrent
lassign [block rdy rdy [dict create vdd $vdd vstore $flipLevel] rdy_rise_v] readyLevel
set quiescentCurrent [expr {$supplyCurrent + $pulseIdle / 1000.0}]

# the core's flip at the same code, as the trim search takes it
# The agreement row is held at 2.5 V of storage. A sign-off run at another storage level is there for the
# gain alone, which the core's flip does not enter, so it skips the flip.
set coreEfficiency ""
if {$record || ![info exists ::env(SIGNOFF_VSTORE)] || $::env(SIGNOFF_VSTORE) == $flipLevel} {
    if {[catch {run::one_flip [file join $workDir flip] $header $includes $flipLevel $code $startTime $settleTime \
            [expr {$pulseWidth * 1e-6}]} flip]} { run::fail model "core flip: $flip" }
    set coreEfficiency [lindex $flip 0]
}

# compile the model into the run folder
set modelDir [file join $workDir model]
file mkdir $modelDir
set osdi [file join $modelDir gustharvest.osdi]
if {[catch {exec openvaf [file join $root model gustharvest.va] -o $osdi 2>@1} message] || ![file exists $osdi]} {
    run::fail model "openvaf: $message"
}

# model parameters: circuit facts and block figures, SI units
set modelParams [dict merge $facts [dict create \
    multiplier_drop $multiplierDrop bridge_drop $bridgeDrop \
    catch_drop_low $catchDropLow catch_current_low $catchLow catch_drop_high $catchDropHigh catch_current_high $catchHigh \
    switch_level_low $storageLow switch_resistance_low [lindex $switchResistance 0] \
    switch_level $flipLevel switch_resistance [lindex $switchResistance 1] \
    switch_level_high $storageHigh switch_resistance_high [lindex $switchResistance 2] \
    pulse_width [expr {$pulseWidth * 1e-6}] quiescent_current [expr {$quiescentCurrent * 1e-6}] \
    standby_current [expr {$standbyCurrent * 1e-6}] ready_level $readyLevel]]

# power against storage level and amplitude
set deck [run::compose [file join $root model harvest.sp] "" "" \
    [dict merge $modelParams [dict create voc $gainAmplitude vstore $flipLevel]]]
if {[catch {run::ngspice $modelDir $deck} log]} { run::fail model "model: $log" }
set modelFigures [run::figures $log]
if {![dict exists $modelFigures eff_model_pct]} { run::fail model "the model printed no eff_model_pct" }
set modelEfficiency [dict get $modelFigures eff_model_pct]
if {![string is double -strict $modelEfficiency]} { run::fail model "the model's flip efficiency is '$modelEfficiency'" }
set modelEfficiency [expr {max($modelEfficiency, 0.0)}]

# best SSHI level within the storage range and best full-bridge level anywhere, for each amplitude
if {[catch {
    set wave [measure::read_raw [file join $modelDir harvest.raw]]
    set sshi [dict create]
    set bridge [dict create]
    foreach vs [measure::column $wave v(storage)] voc [measure::column $wave v(amplitude)] \
        pSshi [measure::column $wave p_sshi] pBridge [measure::column $wave p_bridge] {
        set voc [format %.2f $voc]
        if {$vs >= $storageLow - 1e-9 && $vs <= $storageHigh + 1e-9} { dict set sshi $voc $vs $pSshi }
        dict set bridge $voc $vs $pBridge
    }
    set power {}
    foreach voc [lsort -real [dict keys $sshi]] {
        set vsSshi [measure::best [dict get $sshi $voc]]
        set vsBridge [measure::best [dict get $bridge $voc]]
        lappend power [list $voc [dict get $sshi $voc $vsSshi] $vsSshi [dict get $bridge $voc $vsBridge] $vsBridge]
    }
} message]} { run::fail model "model: $message" }
set row [lsearch -inline -index 0 $power [format %.2f $gainAmplitude]]
if {$row eq ""} { run::fail model "the model's sweep has no amplitude of $gainAmplitude V" }
lassign $row -> pSshi vsSshi pBridge vsBridge
if {![string is double -strict $pSshi] || ![string is double -strict $pBridge] || $pBridge <= 0} {
    run::fail model "no harvested power to compare (SSHI $pSshi W, full bridge $pBridge W)"
}

puts "view: [expr {$record ? {schematic netlists (hand run)} : {the sign-off netlist}}]"
puts [format "vd_v = %.4f" $multiplierDrop]
puts [format "bridge_drop_v = %.4f" $bridgeDrop]
puts [format "catch_drop_low_v = %.4f" $catchDropLow]
puts [format "catch_drop_high_v = %.4f" $catchDropHigh]
foreach level [list $storageLow $flipLevel $storageHigh] value $switchResistance {
    puts [format "ron_%s_ohm = %.4f" [string map {. v} $level] $value]
}
puts [format "ron_ohm = %.4f" [lindex $switchResistance 1]]
puts [format "t_pulse_us = %.4f" $pulseWidth]
puts [format "pulse_repeat_v = %.3f" $pulseRepeat]
puts [format "iq_ua = %.4f" $quiescentCurrent]
puts [format "standby_ua = %.4f" $standbyCurrent]
puts [format "rdy_rise_v = %.4f" $readyLevel]
puts [format "eff_model_pct = %.3f" $modelEfficiency]
puts [format "p_sshi_uw = %.3f" [expr {$pSshi * 1e6}]]
puts [format "vs_sshi_v = %.3f" $vsSshi]
puts [format "p_bridge_uw = %.3f" [expr {$pBridge * 1e6}]]
puts [format "vs_bridge_v = %.3f" $vsBridge]
puts [format "gain = %.3f" [expr {$pSshi / $pBridge}]]
if {$coreEfficiency ne ""} {
    puts [format "eff_core_pct = %.3f" $coreEfficiency]
    puts [format "agreement_pp = %.3f" [expr {abs($modelEfficiency - $coreEfficiency)}]]
}

if {!$record} { exit 0 }

# records of the hand run: cold start at 1.2 V and power against amplitude, tables and plots
set deck [run::compose [file join $root model startup.sp] "" "" \
    [dict merge $modelParams [dict create voc $startAmplitude storage_capacitance $storageCapacitance]]]
if {[catch {run::ngspice $modelDir $deck} log]} { run::fail model "start-up: $log" }
if {[catch {
    set wave [measure::read_raw [file join $modelDir startup.raw]]
    set times [measure::column $wave time]
    set levels [measure::column $wave v(storage)]
    set readyTime [measure::time_to $times $levels $readyLevel]
} message]} { run::fail model "start-up: $message" }
puts [format "t_rdy_model_s = %.4f" $readyTime]

set recordDir [file join $root build model]
set handle [open [file join $recordDir startup_$cornerName.csv] w]
puts $handle "# gustharvest model, $cornerName corner: cold start at V_OC = $startAmplitude V into 470 nF, generated by tcl/model.tcl"
puts $handle "time_s,vs_v"
foreach t $times vs $levels {
    puts $handle [format "%.6g,%.6g" $t $vs]
    if {$vs >= $storageHigh} break
}
close $handle

set handle [open [file join $recordDir power_$cornerName.csv] w]
puts $handle "# gustharvest model, $cornerName corner: harvested power at the best storage level, generated by tcl/model.tcl"
puts $handle "voc_v,p_sshi_uw,vs_sshi_v,p_bridge_uw,vs_bridge_v"
foreach line $power {
    lassign $line voc p vs pB vsB
    puts $handle [format "%s,%.4f,%.3f,%.4f,%.3f" $voc [expr {$p * 1e6}] $vs [expr {$pB * 1e6}] $vsB]
}
close $handle

# plots; the start-up stops at the top of the storage range, which nothing in the model clamps
set script [file join $modelDir plots.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,400 font 'sans,10'
set datafile separator ','
set grid
set key top left
set output '[file join $root doc model_startup.png]'
set title 'Cold start from the model on schematic block runs, $cornerName corner: V_OC = $startAmplitude V, 470 nF storage'
set xlabel 'time (s)'
set ylabel 'VS (V)'
set yrange \[0:$storageHigh\]
plot '[file join $recordDir startup_$cornerName.csv]' using 1:2 every ::1 with lines lw 2 title 'VS', \\
    $readyLevel with lines dt 2 title 'Rdy rising ([format %.2f $readyLevel] V)'
set output '[file join $root doc model_power.png]'
set title 'Harvested power at the best storage level, model on schematic block runs, $cornerName corner'
set xlabel 'V_OC (V)'
set xrange \[$startAmplitude:$gainAmplitude\]
set ylabel 'power into storage (uW)'
set yrange \[0:*\]
plot '[file join $recordDir power_$cornerName.csv]' using 1:2 every ::1 with linespoints lw 2 title 'SSHI, VS within $storageLow to $storageHigh V, net of the IP draw', \\
    '' using 1:4 every ::1 with linespoints lw 2 title 'full bridge of the same diodes, at its own best VS'"
close $handle
if {[catch {exec gnuplot $script 2>@1} message]} { run::fail model "gnuplot: $message" }
puts "records: build/model/startup_$cornerName.csv, build/model/power_$cornerName.csv, doc/model_startup.png, doc/model_power.png"

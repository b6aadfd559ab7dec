#!/usr/bin/env tclsh
# Place and route of the controller with OpenROAD-flow-scripts, then timing at the slow and fast corners
#   hand run:  tclsh tcl/flow.tcl   (works in build/flow)
#   sign-off:  tclsh tcl/flow.tcl   (works in SIGNOFF_DIR)

set root [file normalize [file join [file dirname [info script]] ..]]
set designDir [file join $root flow ctrl]
set platform ihp-sg13g2
set threads 1

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# last lines of a log, for a failed step
proc log_tail {path {count 25}} {
    if {![file exists $path]} { return "" }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel
    return [join [lrange $lines end-[expr {$count - 1}] end] \n]
}

proc read_text {path} {
    if {![file exists $path]} { fail "missing report $path" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# one integer metric from the flow's JSON log
proc metric {path name} {
    if {![regexp "\"$name\": *(-?\[0-9\]+)\[,\n\} \]" [read_text $path] -> value]} {
        fail "no $name in $path"
    }
    return $value
}

# tools and kit
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || ![file isdirectory $::env($name)]} { fail "$name is not set to a folder" }
}
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not on the PATH" }
}
set libDir [file join $::env(PDK_ROOT) $platform libs.ref sg13g2_stdcell lib]
set liberty [dict create \
    slow [file join $libDir sg13g2_stdcell_slow_1p08V_125C.lib] \
    fast [file join $libDir sg13g2_stdcell_fast_1p32V_m40C.lib]]
dict for {corner path} $liberty {
    if {![file exists $path]} { fail "no $corner Liberty at $path" }
}

# run folder
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set workDir [file normalize $::env(SIGNOFF_DIR)]
} else {
    set workDir [file join $root build flow]
}
foreach folder {logs objects reports results} {
    file delete -force [file join $workDir $folder]
}
file mkdir $workDir
set resultsDir [file join $workDir results $platform ctrl base]
set reportsDir [file join $workDir reports $platform ctrl base]
set logsDir [file join $workDir logs $platform ctrl base]

# synthesis to final report
set started [clock seconds]
set flowLog [file join $workDir flow.log]
puts "flow: OpenROAD-flow-scripts in $workDir, log in $flowLog"
set command [list make -C $::env(FLOW_HOME) \
    DESIGN_CONFIG=[file join $designDir config.mk] \
    WORK_HOME=$workDir \
    NUM_CORES=$threads \
    finish]
if {[catch {exec {*}$command >& $flowLog}]} {
    puts stderr [log_tail $flowLog]
    fail "a flow step failed, see $flowLog"
}
foreach name {6_final.odb 6_final.spef} {
    if {![file exists [file join $resultsDir $name]]} { fail "the flow wrote no $name" }
}

# routing and antenna violations
set drcReport [file join $reportsDir 5_route_drc.rpt]
set drcCount [regexp -all -line {^\s*violation type:} [read_text $drcReport]]
set routeMetrics [file join $logsDir 5_2_route.json]
set drcMetric [metric $routeMetrics detailedroute__route__drc_errors]
if {$drcCount != $drcMetric} {
    fail "$drcReport lists $drcCount violations, the route log counts $drcMetric"
}
set antennaReport [file join $reportsDir drt_antennas.log]
if {![file exists $antennaReport]} { fail "missing report $antennaReport" }
set antennaCount [metric $routeMetrics detailedroute__antenna__violating__nets]
set violations [expr {$drcCount + $antennaCount}]

# timing, one corner at a time
# The SPEF is the flow's own OpenRCX extraction at nominal RC, so the 5% derate also stands in for the
# RC corners.
set ::env(FLOW_ODB) [file join $resultsDir 6_final.odb]
set ::env(FLOW_SPEF) [file join $resultsDir 6_final.spef]
set ::env(FLOW_SDC) [file join $designDir ctrl.sdc]
set slack [dict create]
dict for {corner path} $liberty {
    set ::env(FLOW_LIBERTY) $path
    set staLog [file join $workDir sta_$corner.log]
    set command [list openroad -exit -no_init -no_splash -threads $threads [file join $designDir sta.tcl]]
    if {[catch {exec {*}$command >& $staLog}]} {
        puts stderr [log_tail $staLog]
        fail "timing at the $corner corner failed, see $staLog"
    }
    set text [read_text $staLog]
    set worst {}
    foreach check {setup hold} {
        if {![regexp -line "^worst_$check = (\\S+)$" $text -> value] || ![string is double -strict $value]} {
            fail "no $check slack in $staLog"
        }
        if {abs($value) > 1e3} { fail "nothing is timed for $check at the $corner corner, see $staLog" }
        puts [format "flow: %s %s slack %.4f ns" $corner $check $value]
        lappend worst $value
    }
    dict set slack $corner [tcl::mathfunc::min {*}$worst]
}

puts [format "flow: drc %d, antenna %d, %d s" $drcCount $antennaCount [expr {[clock seconds] - $started}]]
puts [format "slack_slow_ns = %.4f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.4f" [dict get $slack fast]]
puts "violations = $violations"

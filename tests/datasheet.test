# The datasheet generator refuses a run it cannot read
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]

proc run_datasheet {run {model ""} {out ""}} {
    global root
    if {$model eq ""} { set model [file join $run model] }
    set command [list tclsh [file join $root tcl datasheet.tcl] $run $model]
    if {$out ne ""} { lappend command $out }
    set status [catch {exec {*}$command 2>@1} output]
    return [list $status [string trim $output]]
}

test datasheet-no-run "a run folder without a report fails" -body {
    run_datasheet [file join $cases nosuchrun]
} -match glob -result {1 {datasheet: the sign-off run left no report.json*}}

test datasheet-garbled-values "values.csv with another layout fails" -body {
    run_datasheet [file join $cases garbled]
} -match glob -result {1 {datasheet: values.csv has an unknown header*}}

test datasheet-stray-row "a table row that no configuration holds fails" -body {
    run_datasheet [file join $cases stray]
} -match glob -result {1 {datasheet: table.md row 'a row that no configuration holds' is in no configuration*}}

test datasheet-unjudged "rows without a judged figure say per corner what the run gave, and rows that share an about text keep their names" -setup {
    set out [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gustharvest-datasheet-test-[pid]]
} -body {
    set run [file join $cases unjudged]
    lassign [run_datasheet $run [file join $run model] $out] status output
    set handle [open [file join $out datasheet.md]]
    set rows [lsearch -all -inline -regexp [split [read $handle] \n] {^\| [a-z_]+ \| at }]
    close $handle
    concat $status [lmap row $rows {
        set cells [lmap cell [split $row |] {string trim $cell}]
        list [lindex $cells 1] [lindex $cells end-1]
    }]
} -cleanup {
    file delete -force $out
} -result {0 {function {its bench failed its checks at tt, slow and fast after printing 0.6071, 0.2009 and 0.6075 V, 0.2009 V at slow outside the limit}} {vdd_regulation_mismatch {sample 2 of 3 gave no figure, the other 2 within the limit, at worst 4.5 %}} {harvested_power {met at tt (134.5 uW); ran through at slow (132.8 uW, within the limit); its bench failed its checks at fast after printing 57.95 uW, outside the limit}} {power_gain {met at tt (12.11 x); no figure at slow and fast, where its bench ended without one}} {zcd_enable_edges_mismatch {met on the schematic}}}

cleanupTests

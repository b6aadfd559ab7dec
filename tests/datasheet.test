# The datasheet generator refuses a run it cannot read
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]

proc run_datasheet {run} {
    global root
    set status [catch {exec tclsh [file join $root tcl datasheet.tcl] $run [file join $run model] 2>@1} output]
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

cleanupTests

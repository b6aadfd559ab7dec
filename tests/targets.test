# Argument checks of the hand-run targets: a bad argument stops the script before it writes anything
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]

proc run_script {args} {
    set status [catch {exec tclsh {*}$args 2>@1} output]
    return [list $status [string trim $output]]
}

test flip-corner "an unknown corner is refused" -body {
    run_script [file join $root tcl flip.tcl] nokit 2 4
} -match glob -result {1 {flip: unknown corner 'nokit'*}}

test flip-voc "a VOC that is not a number is refused" -body {
    run_script [file join $root tcl flip.tcl] tt two 4
} -match glob -result {1 {flip: VOC must be a number, not 'two'*}}

test flip-code-high "a CODE above 7 is refused" -body {
    run_script [file join $root tcl flip.tcl] tt 2 8
} -match glob -result {1 {flip: CODE must be a whole number from 0 to 7, not '8'*}}

test flip-code-fraction "a CODE that is not whole is refused" -body {
    run_script [file join $root tcl flip.tcl] tt 2 2.5
} -match glob -result {1 {flip: CODE must be a whole number from 0 to 7, not '2.5'*}}

test flip-code-negative "a negative CODE is refused" -body {
    run_script [file join $root tcl flip.tcl] tt 2 -1
} -match glob -result {1 {flip: CODE must be a whole number from 0 to 7, not '-1'*}}

test resume-corner "an unknown corner is refused by the resume run" -body {
    run_script [file join $root tcl resume.tcl] nokit
} -match glob -result {1 {resume: unknown corner 'nokit'*}}

test resume-vstore "a storage level that is not a number is refused by the resume run" -body {
    run_script [file join $root tcl resume.tcl] tt high
} -match glob -result {1 {resume: VSTORE must be a number, not 'high'*}}

test sim-corner "an unknown corner is refused by the bench runner" -body {
    run_script [file join $root tcl sim.tcl] coldstart nokit voc=1.2
} -match glob -result {1 {sim: unknown corner 'nokit'*}}

test sim-voc "a parameter that is not a number is refused" -body {
    run_script [file join $root tcl sim.tcl] coldstart tt voc=1.2.3
} -match glob -result {1 {sim: voc must be a number, not '1.2.3'*}}

test sim-no-bench "a bench that does not exist is refused" -body {
    run_script [file join $root tcl sim.tcl] nosuchbench tt
} -match glob -result {1 {sim: no bench deck benches/nosuchbench.sp*}}

test flip-nothing-written "a refused run leaves no run folder" -body {
    file delete -force [file join $root build flip nokit]
    run_script [file join $root tcl flip.tcl] nokit 2 4
    file exists [file join $root build flip nokit]
} -result 0

cleanupTests

# Block decks run again with denser breakpoint trains when a decision stops them
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl run.tcl]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gustharvest-dense-test-[pid]]
set handle [open [file join $root tests cases dense gap.sp]]
set deck [read $handle]
close $handle

proc gap_of {log} {
    return [expr {[dict get [run::figures $log] gap_s] * 1e6}]
}

test dense-rerun "a deck that stops early runs again with its gaps divided by the next factor, and the run that went through is returned" -body {
    lassign [run::ngspice_dense [file join $work first] $deck gap {5 20}] log reruns
    list $reruns [gap_of $log]
} -result {1 2.0}

test dense-second-rerun "the factors are taken in order until a run goes through" -body {
    set tight [string map {ceiling=5u ceiling=1u} $deck]
    lassign [run::ngspice_dense [file join $work second] $tight gap {5 20}] log reruns
    list $reruns [gap_of $log]
} -result {2 0.5}

test dense-no-rerun "a deck that goes through is run once" -body {
    set loose [string map {ceiling=5u ceiling=20u} $deck]
    lassign [run::ngspice_dense [file join $work once] $loose gap {5 20}] log reruns
    list $reruns [gap_of $log] [file exists [file join $work once rerun1]]
} -result {0 10.0 0}

test dense-out-of-factors "a deck that still stops after the last factor fails" -body {
    run::ngspice_dense [file join $work out] [string map {ceiling=5u ceiling=0.1u} $deck] gap {5 20}
} -returnCodes error -match glob -result {ngspice failed in */rerun2 *}

test dense-other-failure "a deck that fails for another reason is not run again" -body {
    set broken [string map {{echo "gap: transient stopped early"} {echo "gap: no operating point"}} $deck]
    catch {run::ngspice_dense [file join $work other] $broken gap {5 20}} message
    list [string match {ngspice failed in *} $message] [file exists [file join $work other rerun1]]
} -result {1 0}

test dense-last-definition "a gap given again after the deck's own, as a composed parameter line is, is the one made denser" -body {
    set end [string last "\n.end" $deck]
    set later "[string range $deck 0 $end].param fine_gap=20u[string range $deck $end end]"
    lassign [run::ngspice_dense [file join $work later] $later gap {5 20}] log reruns
    list $reruns [gap_of $log]
} -result {1 4.0}

test dense-no-gap "a deck with no breakpoint gap to make denser fails when it stops" -body {
    set plain [string map {fine_gap=10u step=10u {fine_gap} {step}} $deck]
    run::ngspice_dense [file join $work plain] $plain gap {5 20}
} -returnCodes error -match glob -result {*the deck has no breakpoint gap or largest step to make denser}

test dense-largest-step "a deck that stops early runs again with the largest step of its tran line divided too" -body {
    set handle [open [file join $root tests cases dense step.sp]]
    set stepDeck [read $handle]
    close $handle
    lassign [run::ngspice_dense [file join $work step] $stepDeck step {5 20}] log reruns
    set handle [open [file join $work step rerun1 run.sp]]
    set rerunDeck [read $handle]
    close $handle
    list $reruns [expr {[dict get [run::figures $log] points] >= 20}] [regexp -line {^tran 1u 100u 0 4e-06$} $rerunDeck]
} -result {1 1 1}

test dense-values "SPICE numbers with their suffixes" -body {
    lmap text {10u 2.5U 400u 1meg 3k 7 1e-3 .5n} {format %.4g [run::spice_value $text]}
} -result {1e-05 2.5e-06 0.0004 1e+06 3000 7 0.001 5e-10}

test dense-value-garbled "a value that is not a number fails" -body {
    run::spice_value abc
} -returnCodes error -result {'abc' is not a number}

file delete -force $work
cleanupTests

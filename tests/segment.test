# Tests of the segment stepper: the stitched time axis, measures across a seam, bad segments, a segment
# that keeps stopping, and a quiet millisecond of the whole IP with and without a seam
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl run.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl segment.tcl]
set cases [file join $root tests cases segment]
set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] gustharvest-segment-test-[pid]]
file mkdir $work

proc folder {name} { return [file join $::cases $name] }

# stitching
test stitch-seam "two segments make one axis with the seam once and nothing lost" -body {
    set record [segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder second]]]]
    list [lmap t [measure::column $record time] {format %.1f [expr {$t * 1e3}]}] \
        [lmap v [measure::column $record v(vs)] {format %.1f $v}]
} -result {{0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0} {0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0}}

test stitch-order "the second segment's times follow the first's even when handed over first" -body {
    set record [segment::stitch [list [list 2e-3 [folder second]] [list 0 [folder first]]]]
    lmap t [measure::column $record time] {format %.1f [expr {$t * 1e3}]}
} -result {2.0 2.5 3.0 3.5 4.0 0.5 1.0 1.5 2.0}

test stitch-measure-across "a measure window across the seam reads the whole ramp" -body {
    set record [segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder second]]]]
    set times [measure::column $record time]
    set volts [measure::column $record v(vs)]
    list [format %.3f [measure::average_product $times $volts [lrepeat [llength $times] 1.0] 1e-3 3e-3]] \
        [format %.3f [expr {[measure::time_to $times $volts 2.5] * 1e3}]]
} -result {2.000 2.500}

test stitch-garbled "a garbled segment fails the stitch" -body {
    segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder garbled]]]
} -returnCodes error -match glob -result "raw: *no number*"

test stitch-truncated "a truncated segment fails the stitch" -body {
    segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder truncated]]]
} -returnCodes error -match glob -result "raw: *truncated or garbled*"

test stitch-other-vectors "a segment with other vectors fails the stitch" -body {
    segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder other]]]
} -returnCodes error -match glob -result "segment: *holds other vectors*"

test stitch-missing "a segment without its raw file fails the stitch" -body {
    segment::stitch [list [list 0 [folder first]] [list 2e-3 [folder nothing_here]]]
} -returnCodes error -match glob -result "raw: cannot open*"

# deck handling
test deck-split "the tran line gives the stop time and the ceiling" -body {
    set plan [segment::split_deck "t\nr1 a 0 1k\n.control\nsave v(a)\ntran 10u 60m 0 20u uic\nmeas tran x max v(a)\n.endc\n.end"]
    list [format %g [dict get $plan tstop]] [format %g [dict get $plan tmax]] [dict get $plan uic] \
        [dict get $plan pre] [dict get $plan post]
} -result {0.06 2e-05 1 {{save v(a)}} {{meas tran x max v(a)}}}

test deck-no-tran "a deck without a tran line is refused" -body {
    segment::split_deck "t\nr1 a 0 1k\n.control\nop\n.endc\n.end"
} -returnCodes error -result "segment: the deck has no tran line in its control block"

test deck-restart "a restart carries the inductor's current and drops the deck's own initial conditions" -body {
    set plan [segment::split_deck "t\nl1 a b 1m\nr1 b 0 10\n.ic v(a)=1\n.control\ntran 1n 1u\n.endc\n.end"]
    dict set plan inductors [segment::inductors [dict get $plan circuit]]
    dict set plan watched {}
    set state [file join $::work state.ic]
    set handle [open $state w]
    puts $handle ".ic v(a) = 0.5\n.ic v(segment_l1) = 0.4"
    close $handle
    set text [segment::deck $plan 1e-3 $state {l1 2e-3} 1e-7 0 1e-6 {} 0]
    list [regexp -line {^\.ic v\(a\)=1$} $text] [regexp -line {^\.ic v\(a\) = 0\.5$} $text] \
        [regexp {segment_l1\) = } $text] [regexp -line {^l1 a segment_l1 1m$} $text] \
        [regexp -line {^bsegment_l1 segment_l1 b i=\{time > 0 \? v\(segment_l1, b\) \* 1e3 : 2e-3\}$} $text] \
        [regexp -line {^\.param t0=1e-3$} $text] [regexp -line {uic} $text]
} -result {0 1 0 1 1 1 0}

test number-suffixes "SPICE scale suffixes are read" -body {
    lmap text {20u 1.2 60m 1meg 2.5n 3} {format %g [segment::number $text]}
} -result {2e-05 1.2 0.06 1e+06 2.5e-09 3}

# a segment that keeps stopping fails with its time named
test still-stops "a segment that stops in every try fails and names the time" -body {
    set segment::program [file join $::cases stops.sh]
    set deck "still\nr1 a 0 1k\nc1 a 0 1n\n.control\ntran 1n 10u\n.endc\n.end"
    set run [catch {segment::run [file join $::work stops] $deck {phases {long {ceiling 1e-6 length 10e-6}}}} message]
    set segment::program ngspice
    list $run $message
} -match glob -result {1 {segment 001_long (long from 0 s, ceiling 1e-06 s) still stops after 3 tries, at 2e-06 s: timestep too small*xip.xldo.xmyn}}

# a remainder of a few ns at the run's end is taken as the end, not run as a segment of its own
test sliver-end "a run whose segments end 3.4 ns short of its stop takes that as its end" -body {
    set deck "sliver\nv1 in 0 pulse(0 1 0 1u 1u 1 2)\nr1 in a 1k\nc1 a 0 1n\n.control\nsave v(a)\ntran 1u 10.0034u\n.endc\n.end"
    set run [segment::run [file join $::work sliver] $deck {phases {long {ceiling 1e-6 length 5e-6}}}]
    list [dict get $run segments] [format %.4g [lindex [dict get $run end] 0]]
} -result {2 1e-05}

# the seam itself: a quiet millisecond of the whole IP straight through and with a seam in the middle
proc value_at {times values t} {
    set index [measure::index_at $times [expr {$t * (1 - 1e-12)}]]
    if {$index == 0} { return [lindex $values 0] }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

test seam-whole-ip "a quiet millisecond with a seam agrees with one without" -body {
    source [file join $::root tcl corner.tcl]
    set deck [run::compose [file join $::cases quiet.sp] [corner::header tt] [run::netlist_includes] {}]
    set quiet [file join $::work quiet]
    set up [segment::run [file join $quiet up] $deck {tstop 2e-3 phases {long {ceiling 20e-6 length 2e-3}}}]
    set from [dict get $up end]
    set straight [segment::run [file join $quiet straight] $deck \
        [dict create tstop 3e-3 from $from phases {long {ceiling 20e-6 length 1e-3}}]]
    set seamed [segment::run [file join $quiet seamed] $deck \
        [dict create tstop 3e-3 from $from phases {long {ceiling 20e-6 length 0.5e-3}}]]
    set worst {}
    foreach node {v(vs) v(vdd) v(xip.vref) v(xip.xldo.cx)} {
        set a [dict get $straight record]
        set b [dict get $seamed record]
        set largest 0.0
        foreach t {2.25e-3 2.5e-3 2.75e-3 3e-3} {
            set va [value_at [measure::column $a time] [measure::column $a $node] $t]
            set vb [value_at [measure::column $b time] [measure::column $b $node] $t]
            set largest [expr {max($largest, abs($va - $vb))}]
        }
        lappend worst [expr {$largest < 1e-3}]
    }
    set worst
} -result {1 1 1 1}

file delete -force $work
cleanupTests

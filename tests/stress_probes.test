# Tests of the device-voltage probes that tcl/stress_probes.tcl writes into a deck
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set generator [file join $root tcl stress_probes.tcl]
set fixtures [file join $root tests cases stress_probes]
# a folder of its own outside the tree, removed at the end
set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] gustharvest-stress-probes-[pid]]

proc fresh_copy {} {
    file delete -force $::work
    file mkdir $::work
    file copy [file join $::fixtures deck.sp] [file join $::fixtures gh_sshi.spice] $::work
}

proc generate {args} {
    set status [catch {exec tclsh $::generator -deck [file join $::work deck.sp] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string trim $output]]
}

proc write_file {path text} {
    set handle [open $path w]
    puts $handle $text
    close $handle
}

# Probes written for the fixture cell, then the deck run with its parameters last; the over lines and the figure
proc run_deck {parameters} {
    fresh_copy
    lassign [generate -netlists $::work] status output
    if {$status} { error $output }
    set path [file join $::work deck.sp]
    set handle [open $path]
    set text [read -nonewline $handle]
    close $handle
    set lines [lrange [split $text \n] 0 end-1]
    dict for {name value} $parameters { lappend lines ".param $name=$value" }
    write_file $path [join [concat $lines .end] \n]
    if {[catch {exec sh -c "cd '$::work' && ngspice -b deck.sp 2>&1"} log]} { error "ngspice failed: $log" }
    set result {}
    foreach line [split $log \n] {
        if {[regexp {^over 3\.3 V: (\S+) (\S+) ([-0-9.e+]+) V$} $line -> device pair value]} {
            lappend result $device $pair [format %.2f $value]
        }
        if {[regexp {^max_sshi_v = ([-0-9.e+]+)$} $line -> value]} { lappend result max [format %.2f $value] }
    }
    return $result
}

# known answers: drain 3.5 V sine, gate as set, source and bulk at ground
test probes-later-pair-worst "gate at 1 V: gate to drain reaches 4.5 V and is named" -body {
    run_deck {aamp 3.5 boff 1 bamp 0}
} -result {xdut.xm1 gate-drain 4.50 max 4.50}

test probes-first-pair-worst "gate following the drain at half its swing: drain to source wins at 3.5 V" -body {
    run_deck {aamp 3.5 boff 0 bamp 1.75}
} -result {xdut.xm1 drain-source 3.50 max 3.50}

test probes-under-rating "a device under 3.3 V is not listed, and the block figure still holds its worst" -body {
    run_deck {aamp 1 boff 0.5 bamp 0}
} -result {max 1.50}

# what must fail
test probes-missing-netlist "a missing netlist fails" -body {
    fresh_copy
    generate -netlists [file join $work nothing]
} -match glob -result {1 {stress_probes: no netlist *gh_sshi.spice: run make netlist first}}

test probes-unknown-element "an element that is neither a MOS nor a known passive fails" -body {
    fresh_copy
    write_file [file join $work gh_sshi.spice] ".subckt gh_sshi A B C\nXQ1 A B C npn13G2 Nx=1\n.ends"
    generate -netlists $work
} -match glob -result {1 {stress_probes: gh_sshi.spice: unknown element model 'npn13g2'*}}

test probes-three-terminal-mos "a MOS with three terminals fails" -body {
    fresh_copy
    write_file [file join $work gh_sshi.spice] ".subckt gh_sshi A B C\nXM1 A B C sg13_hv_nmos w=1u l=0.45u\n.ends"
    generate -netlists $work
} -match glob -result {1 {stress_probes: gh_sshi.spice: MOS without four terminals*}}

test probes-plain-element "a bare M line fails" -body {
    fresh_copy
    write_file [file join $work gh_sshi.spice] ".subckt gh_sshi A B C\nM1 A B C C nmos\n.ends"
    generate -netlists $work
} -match glob -result {1 {stress_probes: gh_sshi.spice: element that is not a subcircuit call*}}

test probes-no-markers "a deck without the generated parts fails" -body {
    fresh_copy
    write_file [file join $work deck.sp] "title\nxdut a b 0 gh_sshi\n.end"
    generate -netlists $work
} -match glob -result {1 {stress_probes: deck.sp has no generated saves part}}

test probes-stale "a deck whose probes do not match the netlists fails the check" -body {
    fresh_copy
    generate -netlists $work -check
} -match glob -result {1 {stress_probes: deck.sp is out of date with the netlists*}}

# the committed bench against the schematics as they are exported now
test probes-bench-current "benches/stress_path.sp matches the exported netlists" -body {
    exec tclsh [file join $root tcl netlist.tcl] gh_bridge gh_sshi gh_levelshift
    lassign [list [catch {exec tclsh $generator -check 2>@1} output] [string trim $output]] status output
    list $status $output
} -result {0 {stress_probes: stress_path.sp matches the netlists}}

file delete -force $work
cleanupTests

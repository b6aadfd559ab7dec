#!/usr/bin/env tclsh
# Runs every tcltest file under tests/ and closes with one count line. A failing case listed in
# signoff/pending as tcltest:NAME is a known miss: printed, counted, and not a failure of the run.

set root [file normalize [file join [file dirname [info script]] ..]]

set misses [dict create]
set pending [file join $root signoff pending]
if {[file exists $pending]} {
    set handle [open $pending]
    foreach line [split [read $handle] \n] {
        if {[regexp {^tcltest:(\S+)\s+(.*)$} $line -> name reason]} { dict set misses $name $reason }
    }
    close $handle
}

set passed 0
set failed 0
set missed 0
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    catch {exec tclsh $file 2>@1} output
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total ok skipped bad]} {
        puts "[file tail $file]: no tcltest summary, counted as a failure"
        incr failed
        continue
    }
    incr passed $ok
    if {$skipped > 0} {
        puts "[file tail $file]: $skipped skipped, counted as failures"
        incr failed $skipped
    }
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED} $output] {
        if {[dict exists $misses $name]} {
            puts "known miss: $name ([dict get $misses $name])"
            incr missed
        } else {
            incr failed
        }
    }
}
puts "known misses: $missed"
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]

#!/usr/bin/env tclsh
# Export the xschem leaf cells and assemble the SPICE top

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build netlist]
set rcfile [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]

proc fail {message} {
    puts stderr "netlist: $message"
    exit 1
}

if {![file exists $rcfile]} { fail "no xschemrc at $rcfile (is PDK_ROOT set?)" }
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} { set ::env(HOME) [file join $root build home] }
file mkdir [file join $::env(HOME) .xschem] $out

set cells [lsort [glob -nocomplain -directory [file join $root xschem] *.sch]]
if {[llength $cells] == 0} { fail "no schematics under xschem/" }
if {[llength $argv] > 0} {
    set wanted {}
    foreach name $argv {
        set path [file join $root xschem $name.sch]
        if {![file exists $path]} { fail "no schematic $name" }
        lappend wanted $path
    }
    set cells $wanted
}

# each cell goes to a temporary name first, so a failed export leaves nothing half-written
foreach sch $cells {
    set cell [file rootname [file tail $sch]]
    set target [file join $out $cell.spice]
    set partial $target.part
    file delete -force $partial
    set command [list xschem -n -s -q -x --rcfile $rcfile \
        --tcl {set undo_type memory; set top_is_subckt 1} \
        -o $out -N [file tail $partial] $sch]
    if {[catch {exec {*}$command 2>@1} log]} { fail "xschem failed on $cell: $log" }
    if {![file exists $partial]} { fail "xschem wrote no netlist for $cell" }
    set handle [open $partial]
    set text [read $handle]
    close $handle
    if {![regexp -line "^\\.subckt $cell " $text]} { fail "$cell: the netlist has no .subckt $cell" }
    file rename -force $partial $target
    puts "netlist: $cell"
}

# the assembled top for users: leaf cells, the controller and the top in one file
if {[llength $argv] == 0} {
    set target [file join $root build gustharvest.spice]
    set handle [open $target.part w]
    puts $handle "* gustharvest assembled by tcl/netlist.tcl; needs the kit's models and sg13g2 standard cells"
    foreach path [concat [lsort [glob -directory $out *.spice]] [list [file join $root spice ctrl.spice] [file join $root spice gh_top.spice]]] {
        set source [open $path]
        puts $handle [read $source]
        close $source
    }
    close $handle
    file rename -force $target.part $target
    puts "netlist: build/gustharvest.spice"
}

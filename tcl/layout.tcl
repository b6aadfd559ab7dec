#!/usr/bin/env tclsh
# Draw the core blocks in Magic, write their GDS and check each with signoff

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
set magicrc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set blocks {gh_levelshift gh_sshi gh_bridge}

proc fail {message} {
    puts stderr "layout: $message"
    exit 1
}

if {![file exists $magicrc]} { fail "no magicrc at $magicrc (is PDK_ROOT set?)" }
if {![info exists ::env(HOME)] || $::env(HOME) eq ""} { set ::env(HOME) [file join $root build home] }
file mkdir $::env(HOME) $out

set drawn {}
foreach cell $blocks {
    if {[file exists [file join $root layout $cell.tcl]]} { lappend drawn $cell }
}
if {[llength $drawn] == 0} { fail "no drawing scripts under layout/" }
# -draw writes the GDS and leaves the checks to signoff (fault builds use it)
set check 1
if {[lindex $argv 0] eq "-draw"} {
    set check 0
    set argv [lrange $argv 1 end]
}
if {[llength $argv] > 0} { set drawn $argv }

foreach cell $drawn {
    set script [file join $root layout $cell.tcl]
    if {![file exists $script]} { fail "no drawing script for $cell" }

    # schematic as drawn: the estimated wire loads give way to the extracted wiring
    if {[catch {exec tclsh [file join $root tcl netlist.tcl] $cell 2>@1} log]} { fail "netlist of $cell: $log" }
    set handle [open [file join $root build netlist $cell.spice]]
    set lines [split [read $handle] \n]
    close $handle
    set handle [open [file join $out $cell.spice] w]
    foreach line $lines {
        if {![regexp -nocase {^x\S*\s.*\scparasitic\s} $line]} { puts $handle $line }
    }
    close $handle

    # Magic keeps generated device cells beside the top, so each block draws in a fresh folder
    set work [file join $out $cell.work]
    file delete -force $work
    file mkdir $work
    set handle [open [file join $work write.tcl] w]
    puts $handle "source [list $script]"
    puts $handle "select top cell"
    puts $handle "gds write [list [file join $out $cell.gds]]"
    puts $handle "quit -noprompt"
    close $handle
    file delete -force [file join $out $cell.gds]
    set command [list magic -dnull -noconsole -rcfile $magicrc [file join $work write.tcl]]
    if {[catch {exec sh -c "cd [list $work] && [join $command] </dev/null >magic.log 2>&1"} message]} {
        fail "magic failed on $cell (see [file join $work magic.log]): $message"
    }
    if {![file exists [file join $out $cell.gds]] || [file size [file join $out $cell.gds]] == 0} {
        fail "magic wrote no GDS for $cell (see [file join $work magic.log])"
    }

    # Magic leaves EXTBlock out of its rppd and rhigh cells, and nSD out of
    # rhigh, so the resistors are given them here as the kit's PCell draws
    # them: EXTBlock over the pSD, and nSD over the pSD along the body.
    set handle [open [file join $work extblock.py] w]
    puts $handle [string map [list @GDS@ [file join $out $cell.gds]] {
import pya
layout = pya.Layout()
layout.read("@GDS@")
psd = layout.layer(14, 0)
extblock = layout.layer(111, 0)
nsd = layout.layer(7, 0)
salblock = layout.layer(28, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd") or cell.name.startswith("rhigh"):
        region = pya.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(region)
    if cell.name.startswith("rhigh"):
        for body in pya.Region(cell.shapes(salblock)).merged().each():
            box = body.bbox()
            band = pya.Region(pya.Box(region.bbox().left, box.bottom, region.bbox().right, box.top))
            cell.shapes(nsd).insert(region & band)
layout.write("@GDS@")
}]
    close $handle
    if {[catch {exec klayout -zz -r [file join $work extblock.py] 2>@1} message]} {
        fail "EXTBlock on $cell: $message"
    }
    puts "layout: build/layout/$cell.gds"
}

if {!$check} { exit 0 }

# DRC, LVS and capacitance extraction as the sign-off runs them
set failed {}
foreach cell $drawn {
    set config [file join signoff $cell.toml]
    if {![file exists [file join $root $config]]} { fail "no signoff configuration $config" }
    set status [catch {exec sh -c "cd [list $root] && signoff run $config --only drc,lvs,pex" >@stdout 2>@stderr}]
    if {$status} { lappend failed $cell }
}
if {[llength $failed] > 0} { fail "checks failed on: $failed" }
puts "layout: [join $drawn {, }] drawn, DRC clean and LVS matched"

#!/usr/bin/env tclsh
# The pending list, then every sign-off configuration of the project, each whole

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {[auto_execok signoff] eq ""} {
    puts stderr "signoff: the command is not installed; the project cannot be judged without it"
    exit 1
}
puts "signoff/pending, what is not met yet:"
set handle [open [file join $root signoff pending]]
puts [read $handle]
close $handle

# the drawn blocks' GDS first, then every configuration in signoff/, each whole
if {[catch {exec tclsh [file join $root tcl layout.tcl] -draw >@stdout 2>@stderr} message]} {
    puts stderr "signoff: drawing the core failed: $message"
    exit 1
}
set configurations [lsort [glob -directory [file join $root signoff] *.toml]]
set configurations [lsearch -all -inline -not -glob $configurations *.limits.toml]
set failed {}
foreach path $configurations {
    set config [file join signoff [file tail $path]]
    puts "signoff run $config"
    if {[catch {exec signoff run $config >@stdout 2>@stderr} message]} {
        puts stderr "signoff run $config failed: $message"
        lappend failed $config
    }
}
if {[llength $failed] > 0} {
    puts stderr "signoff: failed: [join $failed {, }]"
    exit 1
}

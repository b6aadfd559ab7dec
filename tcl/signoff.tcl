#!/usr/bin/env tclsh
# The whole sign-off run, then the pending list; the exit status is signoff's own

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
set status [catch {exec signoff run signoff/gustharvest.toml >@stdout 2>@stderr} message]
if {$status} {
    puts stderr "signoff run failed: $message"
    exit 1
}

#!/usr/bin/env tclsh
# Targets of the specification that are not built yet fail plainly

set target [lindex $argv 0]
puts stderr "make $target: not built yet (listed in signoff/pending)"
exit 1

#!/usr/bin/env tclsh
# Device-voltage probes of benches/stress_path.sp from the netlists: tclsh tcl/stress_probes.tcl ?-check? ?-deck PATH? ?-netlists DIR?

namespace eval probes {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable netlists [file join $root build netlist]
    variable blocks {gh_bridge max_bridge_v gh_sshi max_sshi_v gh_levelshift max_shift_v}
    variable mosModels {sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos sg13_lv_pmos}
    variable passiveModels {cap_cmim cap_rfcmim rhigh rppd rsil cparasitic}
    variable rating 3.3
    variable pairs {
        d s drain-source
        g s gate-source
        g d gate-drain
        g b gate-bulk
        d b drain-bulk
        s b source-bulk
    }
}

proc probes::fail {message} {
    puts stderr "stress_probes: $message"
    exit 1
}

# SPICE lines with continuations joined, comments dropped
proc probes::read_lines {path} {
    if {[catch {open $path} handle]} { error "cannot read $path" }
    set lines {}
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} { continue }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle
    return $lines
}

# Words of an element line before its first name=value: the name, the nodes and the model or cell
proc probes::positional {words} {
    set result {}
    foreach word $words {
        if {[string first = $word] >= 0} { break }
        lappend result $word
    }
    return $result
}

# Ports and MOS devices of one exported cell; any element that is neither a MOS nor a known passive stops the run
proc probes::cell {name} {
    variable netlists
    variable mosModels
    variable passiveModels
    set path [file join $netlists $name.spice]
    if {![file exists $path]} { error "no netlist $path: run make netlist first" }
    set ports {}
    set devices {}
    set inside 0
    foreach line [read_lines $path] {
        set words [string tolower $line]
        if {[lindex $words 0] eq ".subckt"} {
            if {[lindex $words 1] ne $name} { error "$name.spice: unexpected subcircuit [lindex $words 1]" }
            set ports [lrange $words 2 end]
            set inside 1
            continue
        }
        if {[lindex $words 0] eq ".ends"} { set inside 0; continue }
        if {!$inside} { error "$name.spice: line outside the subcircuit: $line" }
        if {[string index $words 0] ne "x"} { error "$name.spice: element that is not a subcircuit call: $line" }

        set nodes [lrange [positional $words] 1 end]
        set model [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {$model in $mosModels} {
            if {[llength $nodes] != 4} { error "$name.spice: MOS without four terminals: $line" }
            lappend devices [lindex $words 0] $nodes
        } elseif {$model ni $passiveModels} {
            error "$name.spice: unknown element model '$model': $line"
        }
    }
    if {[llength $ports] == 0} { error "$name.spice: no .subckt $name line" }
    if {[llength $devices] == 0} { error "$name.spice: no MOS devices" }
    return [list $ports $devices]
}

# Block instances of the deck's own part: instance, cell and the deck's nets on its ports
proc probes::instances {deckLines} {
    variable blocks
    set found {}
    foreach line $deckLines {
        set words [string tolower $line]
        if {[string index $words 0] ne "x"} { continue }
        set nets [lrange [positional $words] 1 end]
        set cell [lindex $nets end]
        if {[dict exists $blocks $cell]} { lappend found [lindex $words 0] $cell [lrange $nets 0 end-1] }
    }
    return $found
}

# Vector expression for one node of the flattened deck; ground is empty
proc probes::node_name {instance portMap node} {
    if {[dict exists $portMap $node]} {
        set net [dict get $portMap $node]
        if {$net in {0 gnd}} { return "" }
        return $net
    }
    return $instance.$node
}

proc probes::difference {a b} {
    if {$a eq ""} { return "abs(v($b))" }
    if {$b eq ""} { return "abs(v($a))" }
    return "abs(v($a) - v($b))"
}

# Save lines and probe lines for every MOS device of the block instances
proc probes::generate {deckLines} {
    variable blocks
    variable pairs
    variable rating
    set pairIndex [dict create]
    set pairLines {}
    set deviceLines {}
    set nodes [dict create]
    set instances [instances $deckLines]
    if {[llength $instances] == 0} { error "the deck has no instance of [join [dict keys $blocks] {, }]" }

    foreach {instance cellName nets} $instances {
        lassign [cell $cellName] ports devices
        if {[llength $ports] != [llength $nets]} { error "$instance: [llength $nets] nets for the [llength $ports] ports of $cellName" }
        set portMap [dict create]
        foreach port $ports net $nets { dict set portMap $port $net }
        set figure [dict get $blocks $cellName]

        foreach {device terminals} $devices {
            set terminalNames [dict create]
            foreach role {d g s b} node $terminals {
                set name [node_name $instance $portMap $node]
                dict set terminalNames $role $name
                if {$name ne ""} { dict set nodes $name 1 }
            }

            # one vector per distinct node pair, shared between devices
            set candidates {}
            foreach {first second label} $pairs {
                set a [dict get $terminalNames $first]
                set b [dict get $terminalNames $second]
                if {$a eq $b} { continue }
                set key [lsort [list $a $b]]
                if {![dict exists $pairIndex $key]} {
                    set vector pair_[expr {[dict size $pairIndex] + 1}]
                    dict set pairIndex $key $vector
                    lappend pairLines "let $vector = vecmax([difference {*}$key] * settled_window)"
                }
                set vector [dict get $pairIndex $key]
                if {$vector ni $candidates} { lappend candidates $vector $label }
            }
            if {[llength $candidates] == 0} { continue }

            lappend deviceLines "* $instance.$device"
            lassign $candidates vector label
            lappend deviceLines "let device_v = $vector" "set device_pair = $label"
            foreach {vector label} [lrange $candidates 2 end] {
                lappend deviceLines "if $vector > device_v" "  let device_v = $vector" "  set device_pair = $label" "end"
            }
            lappend deviceLines "if device_v > $figure" "  let $figure = device_v" "end"
            lappend deviceLines "if device_v > $rating" "  echo \"over $rating V: $instance.$device \$device_pair \$&device_v V\"" "end"
        }
    }

    set saveLines {}
    set names [lsort [dict keys $nodes]]
    for {set start 0} {$start < [llength $names]} {incr start 8} {
        lappend saveLines "save [join [lmap name [lrange $names $start [expr {$start + 7}]] {format v(%s) $name}]]"
    }
    return [list $saveLines [concat $pairLines [list ""] $deviceLines]]
}

# The deck with both generated parts replaced
proc probes::rewrite {deckText saveLines probeLines} {
    set result {}
    set skipping ""
    foreach line [split $deckText \n] {
        if {$skipping ne ""} {
            if {$line eq "* end $skipping generated by tcl/stress_probes.tcl"} {
                lappend result $line
                set skipping ""
            }
            continue
        }
        lappend result $line
        if {[regexp {^\* begin (saves|probes) generated by tcl/stress_probes\.tcl$} $line -> part]} {
            set skipping $part
            if {$part eq "saves"} {
                lappend result {*}$saveLines
            } else {
                lappend result {*}$probeLines
            }
        }
    }
    if {$skipping ne ""} { error "no end line for the generated $skipping" }
    return [join $result \n]
}

# options
set deck [file join $probes::root benches stress_path.sp]
set check 0
set arguments $argv
while {[llength $arguments] > 0} {
    set arguments [lassign $arguments option]
    switch -- $option {
        -check { set check 1 }
        -deck { set arguments [lassign $arguments deck] }
        -netlists { set arguments [lassign $arguments probes::netlists] }
        default { probes::fail "unknown option '$option'" }
    }
}
if {$deck eq "" || $probes::netlists eq ""} { probes::fail "-deck and -netlists need a path" }
set deckName [file tail $deck]

if {[catch {
    if {[catch {open $deck} handle]} { error "cannot read $deck" }
    set text [read -nonewline $handle]
    close $handle
    foreach part {saves probes} {
        if {[string first "* begin $part generated by tcl/stress_probes.tcl" $text] < 0} { error "$deckName has no generated $part part" }
    }

    # only the hand-written part of the deck names the instances
    set handLines {}
    foreach line [probes::read_lines $deck] {
        if {[regexp {^\.control} $line]} { break }
        lappend handLines $line
    }
    lassign [probes::generate $handLines] saveLines probeLines
    set newText [probes::rewrite $text $saveLines $probeLines]
} message]} { probes::fail $message }

if {$check} {
    if {$newText ne $text} { probes::fail "$deckName is out of date with the netlists: run tclsh tcl/stress_probes.tcl" }
    puts "stress_probes: $deckName matches the netlists"
    exit 0
}
set handle [open $deck w]
puts $handle $newText
close $handle
puts "stress_probes: [llength [lsearch -all $probeLines {  echo *}]] devices, [llength [lsearch -all $probeLines {let pair_*}]] node pairs"

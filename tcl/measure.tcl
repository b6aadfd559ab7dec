# Waveform measurements for the bench commands: ngspice ASCII raw files, flip efficiency, average power,
# time to a threshold and the worst of a set. Every procedure raises an error rather than guess.

namespace eval measure {}

# Read an ngspice ASCII raw file into a dict: variable name -> list of values.
# The first variable (time or frequency) is returned under its own name too.
proc measure::read_raw {path} {
    if {[catch {open $path} handle]} { error "raw: cannot open $path" }
    set text [read $handle]
    close $handle
    set lines [split $text \n]

    set count -1
    set points -1
    set index 0
    set total [llength $lines]
    for {} {$index < $total} {incr index} {
        set line [lindex $lines $index]
        if {[regexp {^No\. Variables:\s*(\d+)\s*$} $line -> count]} continue
        if {[regexp {^No\. Points:\s*(\d+)\s*$} $line -> points]} continue
        if {[regexp {^Flags:\s*(.*)$} $line -> flags]} {
            if {[string match *complex* $flags]} { error "raw: complex data is not read here" }
            continue
        }
        if {[regexp {^Binary:} $line]} { error "raw: $path is binary, the benches write ASCII" }
        if {[regexp {^Variables:} $line]} break
    }
    if {$count < 1 || $points < 1} { error "raw: $path has no variable or point count" }

    set names {}
    for {set n 0} {$n < $count} {incr n} {
        incr index
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[llength $fields] < 3 || [lindex $fields 0] != $n} {
            error "raw: variable line [expr {$n + 1}] of $path is garbled"
        }
        lappend names [string tolower [lindex $fields 1]]
    }
    incr index
    if {![regexp {^Values:} [lindex $lines $index]]} { error "raw: $path has no Values section" }

    # values: a point index with the first value, then one value a line
    set tokens [regexp -all -inline {\S+} [join [lrange $lines [expr {$index + 1}] end] " "]]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $tokens] != $expected} {
        error "raw: $path holds [llength $tokens] numbers where $expected were announced (truncated or garbled)"
    }
    set data [dict create]
    foreach name $names { dict set data $name {} }
    set position 0
    for {set p 0} {$p < $points} {incr p} {
        if {[lindex $tokens $position] != $p} { error "raw: point $p of $path is out of order" }
        incr position
        foreach name $names {
            set value [lindex $tokens $position]
            if {![string is double -strict $value]} { error "raw: '$value' in $path is no number" }
            dict lappend data $name $value
            incr position
        }
    }
    return $data
}

proc measure::column {data name} {
    set name [string tolower $name]
    if {![dict exists $data $name]} { error "raw: no variable $name (have: [join [dict keys $data] {, }])" }
    return [dict get $data $name]
}

# Index of the first sample at or after time t
proc measure::index_at {times t} {
    set n 0
    foreach value $times {
        if {$value >= $t} { return $n }
        incr n
    }
    error "time $t lies beyond the waveform's end"
}

# Flip efficiency in percent: magnitude after over magnitude before. The voltage before is the value at
# t_before and the voltage after is the value at t_end, once the switch has opened again. A waveform that
# has not changed sign by then is no flip and raises an error.
proc measure::flip_efficiency {times volts t_before t_end} {
    if {[llength $times] != [llength $volts] || [llength $times] < 2} { error "flip: waveform is empty or ragged" }
    set before [lindex $volts [index_at $times $t_before]]
    set after [lindex $volts [index_at $times $t_end]]
    if {$before == 0} { error "flip: no voltage to flip at $t_before s" }
    if {$before * $after >= 0} {
        error "flip: the voltage never changed sign ([format %.3f $before] V to [format %.3f $after] V)"
    }
    return [expr {100.0 * abs($after) / abs($before)}]
}

# Time average of the product of two waveforms over [t_from, t_to], trapezoidal
proc measure::average_product {times a b t_from t_to} {
    if {$t_to <= $t_from} { error "average: empty window $t_from to $t_to" }
    if {[llength $times] != [llength $a] || [llength $times] != [llength $b]} { error "average: ragged waveforms" }
    if {[lindex $times 0] > $t_from || [lindex $times end] < $t_to} { error "average: window outside the waveform" }
    set sum 0.0
    set previous_t ""
    foreach t $times x $a y $b {
        set p [expr {$x * $y}]
        if {$previous_t ne "" && $t > $t_from && $previous_t < $t_to} {
            set left [expr {max($previous_t, $t_from)}]
            set right [expr {min($t, $t_to)}]
            set sum [expr {$sum + 0.5 * ($previous_p + $p) * ($right - $left)}]
        }
        set previous_t $t
        set previous_p $p
    }
    return [expr {$sum / ($t_to - $t_from)}]
}

# First time a waveform rises through a threshold, linearly interpolated
proc measure::time_to {times values threshold} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "time_to: waveform is empty or ragged" }
    set previous_t ""
    foreach t $times v $values {
        if {$previous_t ne "" && $previous_v < $threshold && $v >= $threshold} {
            return [expr {$previous_t + ($threshold - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        if {$previous_t eq "" && $v >= $threshold} { error "time_to: the waveform starts above $threshold" }
        set previous_t $t
        set previous_v $v
    }
    error "time_to: never reaches $threshold"
}

# The key of the largest value in a dict of figures (the best trim code, for example)
proc measure::best {figures} {
    if {[dict size $figures] == 0} { error "best: nothing to choose from" }
    set bestKey ""
    dict for {key value} $figures {
        if {![string is double -strict $value]} { error "best: '$value' of $key is no number" }
        if {$bestKey eq "" || $value > $bestValue} {
            set bestKey $key
            set bestValue $value
        }
    }
    return $bestKey
}

# Crossings of a threshold as {time rise|fall}, linearly interpolated
proc measure::crossings {times values threshold} {
    if {[llength $times] != [llength $values]} { error "crossings: ragged waveform" }
    set found {}
    set previousT ""
    foreach time $times value $values {
        if {$previousT ne "" && ($previousV - $threshold) * ($value - $threshold) < 0} {
            set at [expr {$previousT + ($threshold - $previousV) * ($time - $previousT) / ($value - $previousV)}]
            lappend found [list $at [expr {$value > $previousV ? "rise" : "fall"}]]
        }
        set previousT $time
        set previousV $value
    }
    return $found
}

# High pulses of a waveform as {rise fall}; one still high at the end has no fall and raises an error
proc measure::pulses {times values threshold} {
    set found {}
    set rise ""
    if {[lindex $values 0] > $threshold} { set rise [lindex $times 0] }
    foreach crossing [crossings $times $values $threshold] {
        lassign $crossing at sense
        if {$sense eq "rise"} {
            set rise $at
        } elseif {$rise ne ""} {
            lappend found [list $rise $at]
            set rise ""
        }
    }
    if {$rise ne ""} { error "pulses: a pulse from $rise s has not ended by [lindex $times end] s" }
    return $found
}

# Value at time t, linearly interpolated
proc measure::value_at {times values t} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} { error "value_at: waveform is empty or ragged" }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "value_at: $t s lies outside the waveform" }
    set index [index_at $times $t]
    if {$index == 0} { return [lindex $values 0] }
    set t0 [lindex $times [expr {$index - 1}]]
    set t1 [lindex $times $index]
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Largest and smallest value over [t_from, t_to], samples inside the window and its two ends
proc measure::extremes {times values t_from t_to} {
    set low [value_at $times $values $t_from]
    set high $low
    foreach t $times v $values {
        if {$t > $t_from && $t < $t_to} {
            set low [expr {min($low, $v)}]
            set high [expr {max($high, $v)}]
        }
    }
    set last [value_at $times $values $t_to]
    return [list [expr {min($low, $last)}] [expr {max($high, $last)}]]
}

# Pulse starts counted in the window of each zero crossing of the transducer current. The zeros fall at
# k h, and a flip belongs at its zero, early or late, so each window is centred on its zero:
# [(k - 1/2) h, (k + 1/2) h). Whole windows from t_from up to t_to are counted. Returns {lead counts}, where
# lead is the number of starts from t_from to the first whole window (the part window that t_from falls in).
proc measure::per_zero {starts half t_from t_to} {
    set first [expr {int(ceil($t_from / $half + 0.5 - 1e-9))}]
    set last [expr {int(floor($t_to / $half - 0.5 + 1e-9))}]
    set lead 0
    foreach start $starts {
        if {$start >= $t_from && $start < ($first - 0.5) * $half} { incr lead }
    }
    set counts {}
    for {set k $first} {$k <= $last} {incr k} {
        set n 0
        foreach start $starts {
            if {$start >= ($k - 0.5) * $half && $start < ($k + 0.5) * $half} { incr n }
        }
        lappend counts $n
    }
    return [list $lead $counts]
}

# Each start's time from its nearest zero crossing at k h (negative: before the zero)
proc measure::from_zero {starts half} {
    lmap start $starts { expr {$start - round($start / $half) * $half} }
}

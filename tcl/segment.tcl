# Whole-IP transients in checkpointed segments. ngspice 45 cannot get through a decision taken inside one
# long time step on this kit (no Newton limiting on PSP103, and a retry starts from the diverged iterate),
# so a run is cut into segments: each one ngspice run of the same netlist, started from the node voltages
# and inductor currents that the segment before ended with. Decisions get short steps from the watched
# node that leads them, and a segment that still stops is replayed from its own start state with short
# steps over the stop.

namespace eval segment {
    variable tries 3
    variable log ""
    variable program ngspice
}

# SPICE number with an optional scale suffix
proc segment::number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} $text -> value suffix]} {
        error "segment: '$text' is not a number"
    }
    set scale [dict create "" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    return [expr {double($value) * [dict get $scale $suffix]}]
}

# A composed deck split into its circuit, the control lines before and after its one tran, and the tran
proc segment::split_deck {text} {
    set circuit {}
    set pre {}
    set post {}
    set tran ""
    set where circuit
    foreach line [split $text \n] {
        set bare [string tolower [string trim $line]]
        if {$where eq "circuit"} {
            if {$bare eq ".control"} { set where pre; continue }
            if {$bare eq ".end"} continue
            lappend circuit $line
        } elseif {$bare eq ".endc"} {
            set where circuit
        } elseif {$where eq "pre" && [regexp {^tran\s} $bare]} {
            set tran $bare
            set where post
        } else {
            lappend $where $line
        }
    }
    if {$tran eq ""} { error "segment: the deck has no tran line in its control block" }

    # a deck's own pauses end the whole run, not a segment
    set ends {}
    set kept {}
    foreach line $pre {
        if {[regexp -nocase {^\s*stop\s+when\s+v\(([^)]+)\)\s*([<>])\s*(\S+)\s*$} $line -> node op value]} {
            lappend ends [list [string tolower $node] $op [number $value]]
        } elseif {[regexp -nocase {^\s*stop\s} $line]} {
            error "segment: '[string trim $line]' is not a pause the stepper can carry (stop when v(node) > or < value)"
        } else {
            lappend kept $line
        }
    }
    set pre $kept
    set words [regexp -all -inline {\S+} $tran]
    set fields [lsearch -all -inline -not -exact [lrange $words 1 end] uic]
    if {[llength $fields] < 2} { error "segment: '$tran' gives no stop time" }
    if {[llength $fields] >= 3 && [number [lindex $fields 2]] != 0} { error "segment: a tran start time is not supported" }
    set tmax [expr {[llength $fields] >= 4 ? [number [lindex $fields 3]] : [number [lindex $fields 0]]}]
    return [dict create circuit $circuit pre $pre post $post tstop [number [lindex $fields 1]] tmax $tmax \
        uic [expr {[lsearch -exact $words uic] >= 0}] ends $ends]
}

# Node voltages of a wrnodev file, keyed by lower-case node name
proc segment::read_state {path} {
    if {[catch {open $path} handle]} { error "segment: no state file $path" }
    set state [dict create]
    foreach line [split [read $handle] \n] {
        if {[regexp -nocase {^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)} $line -> node value]} {
            if {![string is double -strict $value]} {
                close $handle
                error "segment: state file $path holds '$value' for $node"
            }
            dict set state [string tolower $node] $value
        }
    }
    close $handle
    if {[dict size $state] == 0} { error "segment: state file $path holds no node voltage" }
    return $state
}

# Top-level inductor names of a circuit
proc segment::inductors {circuit} {
    set names {}
    foreach line $circuit {
        if {[regexp -nocase {^\s*(l[a-z0-9_]*)\s} $line -> name]} { lappend names [string tolower $name] }
    }
    return $names
}

# A node's voltage in a state, missing nodes at zero
proc segment::voltage {state node} {
    set node [string tolower $node]
    return [expr {[dict exists $state $node] ? [dict get $state $node] : 0.0}]
}

# The level of a term {node op value ?reference?} in a state: value, or value above the reference node
proc segment::level {term state} {
    lassign $term node op value reference
    return [expr {$reference eq "" ? $value : $value + [voltage $state $reference]}]
}

# Does {node op value ?reference?} hold in a state?
proc segment::holds {term state} {
    lassign $term node op
    set value [level $term $state]
    set v [voltage $state $node]
    switch -- $op {
        > { return [expr {$v > $value}] }
        < { return [expr {$v < $value}] }
        default { error "segment: '$op' is no comparison" }
    }
}

proc segment::all_hold {terms state} {
    foreach term $terms {
        if {![holds $term $state]} { return 0 }
    }
    return 1
}

# The text of one segment deck.
#   start: state file, or "" for the deck's own initial conditions; currents: inductor -> current
#   ceiling: largest step; step: the step of a short-step window (its ceiling), or 0; length: local stop time
#   stops: list of {name node op value} that pause the run; until: local time that pauses it, or 0
proc segment::deck {plan t0 start currents ceiling step length stops until} {
    set lines {}
    set first 1
    foreach line [dict get $plan circuit] {
        if {$first} {
            lappend lines $line
            set first 0
            continue
        }
        if {$start ne "" && [regexp -nocase {^\s*\.ic\s} $line]} continue
        if {$start ne "" && [regexp -nocase {^\s*(l[a-z0-9_]*)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name plus minus rest]} {
            # the inductor's current is a source in the operating point and a 1 mOhm link after it
            set name [string tolower $name]
            regsub -nocase {\s+ic\s*=\s*\S+} $rest "" rest
            lappend lines "$name $plus segment_$name $rest"
            lappend lines "bsegment_$name segment_$name $minus i={time > 0 ? v(segment_$name, $minus) * 1e3 : [dict get $currents $name]}"
            continue
        }
        lappend lines $line
    }
    lappend lines ".param t0=$t0"
    if {[dict exists $plan params]} {
        dict for {name value} [dict get $plan params] { lappend lines ".param $name=$value" }
    }
    if {$start ne ""} {
        # the stepper's own nodes (the inductor links and the breakpoint source) are not carried over
        set handle [open $start]
        foreach line [split [read $handle] \n] {
            if {[regexp -nocase {^\.ic\s+v\(segment_} $line]} continue
            if {[regexp -nocase {^\.ic\s} $line]} { lappend lines $line }
        }
        close $handle
    }
    lappend lines ".control"
    foreach line [dict get $plan pre] { lappend lines $line }
    set saves {}
    foreach name [dict get $plan inductors] { lappend saves "i($name)" }
    foreach node [dict get $plan watched] { lappend saves "v($node)" }
    if {[llength $saves]} { lappend lines "save [join [lsort -unique $saves] { }]" }
    foreach stop $stops {
        lassign $stop name node op value
        lappend lines "stop when v($node) $op $value"
    }
    if {$until > 0} { lappend lines "stop when time > $until" }

    # A restart solves the operating point with every node held at its state, so the devices' internal
    # nodes start where they were (uic would leave them at zero), and its first step is short because
    # the state may be in the middle of an edge.
    set tstep [expr {min($ceiling, $length / 50.0, 10e-9)}]
    set uic [expr {$start eq "" && [dict get $plan uic] ? " uic" : ""}]
    lappend lines "tran $tstep $length 0 $ceiling$uic"
    lappend lines "set filetype=ascii" "write segment.raw" "wrnodev end.ic"
    lappend lines "let segment_last = length(time) - 1" "let segment_time = time\[segment_last\]"
    lappend lines {echo "segment_time = $&segment_time"}
    foreach name [dict get $plan inductors] {
        lappend lines "let segment_current = i($name)\[segment_last\]"
        lappend lines "echo \"segment_current $name = \$&segment_current\""
    }
    foreach stop $stops {
        lassign $stop name node op value
        lappend lines "if v($node)\[segment_last\] $op $value" "echo \"segment_stop $name\"" "end"
    }
    lappend lines "rusage accept" ".endc" ".end"
    return [join $lines \n]
}

# One ngspice run in its own folder. Returns a dict: status (end, stop or failed), time (local time
# reached), stop (name of the stop that paused it), currents, steps, cpu (s), message
proc segment::ngspice {dir text} {
    variable program
    run::prepare $dir $text
    set script "cd '$dir' && TIMEFORMAT='cpu %U %S' && { time $program -b run.sp > run.log 2>&1 ; } 2> cpu.txt"
    set status [catch {exec bash -c $script} message]
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    set cpu 0.0
    if {![catch {open [file join $dir cpu.txt]} handle]} {
        if {[regexp {cpu\s+([0-9.]+)\s+([0-9.]+)} [read $handle] -> user system]} { set cpu [expr {$user + $system}] }
        close $handle
    }
    set result [dict create status end time 0.0 stop "" currents {} steps 0 cpu $cpu message ""]
    if {[regexp {Accepted timepoints\s*=\s*(\d+)} $log -> steps]} { dict set result steps $steps }
    if {[regexp {Timestep too small; ([^:]*):?\s*([^\n]*)} $log -> where element]} {
        dict set result status failed
        if {[regexp {time = ([-+0-9.eE]+)} $where -> when]} {
            dict set result time $when
        } elseif {[string match *initial* $where]} {
            dict set result time 0.0
        }
        dict set result message "timestep too small ([string trim $where]): [string trim $element]"
        return $result
    }
    set found [run::problems $log]
    if {$status || [llength $found]} {
        dict set result status failed
        dict set result message [expr {[llength $found] ? [lindex $found 0] : "ngspice exited with an error"}]
        if {[regexp {segment_time = ([-+0-9.eE]+)} $log -> when]} { dict set result time $when }
        return $result
    }
    if {![regexp {segment_time = ([-+0-9.eE]+)} $log -> when]} {
        dict set result status failed
        dict set result message "no end time in the log"
        return $result
    }
    dict set result time $when
    foreach {- name value} [regexp -all -inline {segment_current (\S+) = ([-+0-9.eE]+)} $log] {
        dict set result currents $name $value
    }
    if {[regexp {segment_stop (\S+)} $log -> stop]} {
        dict set result status stop
        dict set result stop $stop
    }
    return $result
}

proc segment::say {text} {
    variable log
    puts $text
    if {$log ne ""} {
        set handle [open $log a]
        puts $handle $text
        close $handle
    }
}

proc segment::add {totalsName result} {
    upvar 1 $totalsName totals
    foreach key {steps cpu} { dict set totals $key [expr {[dict get $totals $key] + [dict get $result $key]}] }
    dict incr totals segments
}

# Run a composed whole-IP deck in segments. The options dict holds:
#   phases   name -> {ceiling S | step S} length S ?watch {names}? ?next phase?   (step: a window of
#            short steps; next: the phase after one that ran its length, in place of the modes)
#   watches  name -> {when {node op value ?reference?} rest value phase name ?if {terms}?}: pauses a
#            segment when its node passes the value (above the reference node's voltage at the segment's
#            start, if one is named) coming from the rest side, and the named phase follows; it is armed
#            again once the node is back past rest, and only while its if terms hold at the segment's start
#   modes    ordered list of {terms phase}: after each segment the first whose terms all hold in the
#            state picks the next phase; otherwise "long" (terms are {node op value ?reference?})
#   windows  most short-step windows in a row before the run is given up
#   tstop    absolute end (default: the deck's tran)
#   update   command called with the state (node voltages) and the time after each segment; it may
#            return a dict with tstop, and with params (name -> value) for the segments that follow
#   verify   {phase nodes}: the first segment of that phase in which the nodes {name threshold} cross
#            is run again at half its step, and their crossings must agree
#   save     more nodes to keep in every segment's record
#   schedule list of {time phase}: the phase that starts at a given absolute time, for decisions a bench
#            starts itself at known times
#   from     {time state currents}: start from a state file of an earlier run, in place of the deck's own
#            initial conditions
#   group    {first last check members}: the segments from a phase first to a phase last, through the
#            member phases, make one decision; check is called with their stitched record and returns ""
#            or why the decision went wrong, and a wrong one is run again from its start at half the steps
# Returns a dict: record (stitched, absolute time), segments, tries, windows, steps, cpu, verified
proc segment::run {dir deckText options} {
    variable tries
    variable log
    file mkdir $dir
    set log [file join $dir segments.log]
    file delete -force $log
    set plan [split_deck $deckText]
    dict set plan inductors [inductors [dict get $plan circuit]]
    set phases [dict get $options phases]
    set watches [expr {[dict exists $options watches] ? [dict get $options watches] : {}}]
    set modes [expr {[dict exists $options modes] ? [dict get $options modes] : {}}]
    set tstop [expr {[dict exists $options tstop] ? [dict get $options tstop] : [dict get $plan tstop]}]
    set windowLimit [expr {[dict exists $options windows] ? [dict get $options windows] : 20}]
    set watched {}
    dict for {name watch} $watches {
        lappend watched [lindex [dict get $watch when] 0]
        if {[lindex [dict get $watch when] 3] ne ""} { lappend watched [lindex [dict get $watch when] 3] }
    }
    dict for {name watch} $watches {
        if {[dict exists $watch if]} { foreach term [dict get $watch if] { lappend watched [lindex $term 0] } }
    }
    foreach mode $modes {
        foreach term [lindex $mode 0] {
            lappend watched [lindex $term 0]
            if {[lindex $term 3] ne ""} { lappend watched [lindex $term 3] }
        }
    }
    if {[dict exists $options save]} { lappend watched {*}[dict get $options save] }
    if {[dict exists $options verify]} {
        foreach item [lindex [dict get $options verify] 1] {
            regexp {^v\((.*)\)$} [lindex $item 0] -> node
            lappend watched $node
        }
    }
    foreach end [dict get $plan ends] { lappend watched [lindex $end 0] }
    dict set plan watched [lsort -unique [string tolower $watched]]

    set t 0.0
    set start ""
    set currents [dict create]
    foreach name [dict get $plan inductors] { dict set currents $name 0 }
    set state [dict create]
    if {[dict exists $options from]} {
        lassign [dict get $options from] t start fromCurrents
        set currents [dict merge $currents $fromCurrents]
        set state [read_state $start]
    }
    set accepted {}
    set count 0
    set inRow 0
    set totals [dict create segments 0 tries 0 windows 0 steps 0 cpu 0.0 verified ""]
    set phase [pick $modes $state]
    set group [expr {[dict exists $options group] ? [dict get $options group] : {}}]
    set mark {}
    set fine 1.0
    set groupTries 0

    set schedule [expr {[dict exists $options schedule] ? [dict get $options schedule] : {}}]
    # A segment that a watch ends a few ns short of the run's end or of a scheduled time would leave a
    # segment of those few ns, and in the whole IP such a segment stopped (3.4 ns at the end of the draw
    # split at fast). A remainder under this is taken as reached.
    set sliver 10e-9
    while {$t < $tstop - $sliver} {
        # a scheduled phase takes over at its time, and a segment ends at the next scheduled time
        set seam $tstop
        foreach item $schedule {
            lassign $item at scheduled
            if {abs($t - $at) <= $sliver} { set phase $scheduled }
            if {$at > $t + $sliver && $at < $seam} { set seam $at }
        }
        if {![dict exists $phases $phase]} { error "segment: no phase '$phase'" }
        set settings [dict get $phases $phase]
        set length [expr {min([dict get $settings length], $seam - $t)}]
        set step [expr {[dict exists $settings step] ? [dict get $settings step] : 0}]
        set ceiling [expr {$step > 0 ? $step : [dict get $settings ceiling]}]
        if {[llength $group] && $phase eq [lindex $group 0] && [llength $mark] == 0} {
            set mark [list [llength $accepted] $t $start $state $currents]
        } elseif {[llength $mark] && [lsearch -exact [lindex $group 3] $phase] < 0} {
            # the decision went another way than through its last phase (an edge with no pulse)
            set mark {}
            set fine 1.0
            set groupTries 0
        }
        if {[llength $mark]} {
            set step [expr {$step * $fine}]
            set ceiling [expr {$ceiling * $fine}]
        }
        if {$step > 0} {
            dict incr totals windows
            if {[incr inRow] > $windowLimit} {
                error [format "segment: %d short-step windows in a row from %.9g s, the decision never settled" $windowLimit $t]
            }
        } else {
            set inRow 0
        }

        # watches armed on their edge; one that already holds waits for its rest level
        set stops {}
        foreach name [expr {[dict exists $settings watch] ? [dict get $settings watch] : {}}] {
            set watch [dict get $watches $name]
            lassign [dict get $watch when] node op - reference
            if {[dict exists $watch if] && ![all_hold [dict get $watch if] $state]} {
                # the segment ends once the watch may be armed
                foreach term [dict get $watch if] {
                    if {![holds $term $state]} {
                        lappend stops [list arm:$name [lindex $term 0] [lindex $term 1] [level $term $state]]
                    }
                }
                continue
            }
            if {![holds [dict get $watch when] $state]} {
                lappend stops [list $name $node $op [level [dict get $watch when] $state]]
            } else {
                set rest [level [list $node $op [dict get $watch rest] $reference] $state]
                lappend stops [list rest:$name $node [expr {$op eq ">" ? "<" : ">"}] $rest]
            }
        }

        # a level above a reference node is fixed when the segment starts, so the segment ends once that
        # node has fallen 50 mV or risen 250 mV
        # The watched nodes rest on their reference (VS) and fall away from it, so a fall of the reference
        # would fire them falsely, while a rise only makes them later. The slack upwards spares a
        # segment every 50 mV of a storage ramp (about 50 segments of 2 us each on the 2.5 V ramp).
        set references {}
        foreach stop $stops {
            set name [lindex [split [lindex $stop 0] :] end]
            if {![dict exists $watches $name] || [string match arm:* [lindex $stop 0]]} continue
            set reference [lindex [dict get $watches $name when] 3]
            if {$reference ne ""} { lappend references [string tolower $reference] }
        }
        foreach reference [lsort -unique $references] {
            set v [voltage $state $reference]
            lappend stops [list drift:$reference $reference > [expr {$v + 0.25}]]
            lappend stops [list drift:$reference $reference < [expr {$v - 0.05}]]
        }

        set index 0
        foreach end [dict get $plan ends] {
            if {![holds $end $state]} { set stops [linsert $stops 0 [list end:$index {*}$end]] }
            incr index
        }

        incr count
        set name [format %03d_%s $count $phase]
        set folder [file join $dir $name]
        set result [ngspice $folder [deck $plan $t $start $currents $ceiling $step $length $stops 0]]
        add totals $result

        if {[dict get $result status] eq "failed" && ![string match "timestep too small*" [dict get $result message]]} {
            error [format "segment %s (%s from %.9g s): %s" $name $phase $t [dict get $result message]]
        }
        if {[dict get $result status] eq "failed"} {
            set stopAt [expr {$t + [dict get $result time]}]
            set reason [dict get $result message]
            say [format "segment %s: %s from %.9g s stopped at %.9g s: %s" $name $phase $t $stopAt $reason]
            set rescued 0
            for {set try 1} {$try <= $tries} {incr try} {
                dict incr totals tries
                set rescue [rescue $dir $plan $name $try $t $start $currents $ceiling $step \
                    [dict get $result time] $stops $length totals]
                if {[dict get $rescue status] ne "failed"} {
                    set rescued 1
                    break
                }
                say "segment $name: try $try stopped: [dict get $rescue message]"
            }
            if {!$rescued} {
                error [format "segment %s (%s from %.9g s, %s %g s) still stops after %d tries, at %.9g s: %s" \
                    $name $phase $t [expr {$step > 0 ? "step" : "ceiling"}] $ceiling $tries $stopAt $reason]
            }
            foreach item [dict get $rescue folders] { lappend accepted $item }
            set result $rescue
        } else {
            lappend accepted [list $t $folder]
        }

        lassign [lindex $accepted end] lastStart lastFolder
        set tEnd [expr {$lastStart + [dict get $result time]}]
        say [format "segment %s: %s %.9g to %.9g s, %s %g s, %d steps, %.1f s cpu%s" $name $phase $t $tEnd \
            [expr {$step > 0 ? "step" : "ceiling"}] $ceiling [dict get $result steps] [dict get $result cpu] \
            [expr {[dict get $result stop] ne "" ? ", [dict get $result stop]" : ""}]]

        # once per run, the first window of the verified phase again at half its step
        if {[dict exists $options verify] && [dict get $totals verified] eq "" && $step > 0 \
                && $phase eq [lindex [dict get $options verify] 0] && $lastFolder eq $folder} {
            dict set totals verified [verify $dir $plan $name $t $start $currents $step $length $stops \
                $folder [lindex [dict get $options verify] 1] totals]
        }

        set t $tEnd
        set start [file join $lastFolder end.ic]
        set state [read_state $start]
        set currents [dict merge $currents [dict get $result currents]]

        # a decision group that ends wrong is run again from its start with its steps halved
        if {[llength $mark] && $phase eq [lindex $group 1]} {
            set reason [{*}[lindex $group 2] [stitch [lrange $accepted [lindex $mark 0] end]]]
            if {$reason eq ""} {
                set mark {}
                set fine 1.0
                set groupTries 0
            } else {
                lassign $mark kept t start state currents
                say [format "segment %s: the decision from %.9g s ended wrong (%s), again at half its steps" $name $t $reason]
                if {[incr groupTries] > $tries} {
                    error [format "segment %s: the decision from %.9g s still ends wrong after %d tries: %s" $name $t $tries $reason]
                }
                dict incr totals tries
                set accepted [lrange $accepted 0 [expr {$kept - 1}]]
                set fine [expr {$fine / 2.0}]
                set phase [lindex $group 0]
                continue
            }
        }

        set stop [dict get $result stop]
        if {[string match end:* $stop]} {
            say [format "segment %s: the deck's own pause at %.9g s ends the run" $name $t]
            break
        } elseif {$stop ne "" && ![regexp {^(rest|arm|drift):} $stop]} {
            set phase [dict get $watches $stop phase]
        } elseif {$stop eq "" && [dict exists $settings next]} {
            set phase [dict get $settings next]
        } else {
            set phase [pick $modes $state]
        }
        if {[dict exists $options update]} {
            set changes [{*}[dict get $options update] $state $t]
            if {[dict exists $changes tstop]} { set tstop [dict get $changes tstop] }
            if {[dict exists $changes params]} {
                dict set plan params [dict merge [expr {[dict exists $plan params] ? [dict get $plan params] : {}}] \
                    [dict get $changes params]]
            }
        }
    }
    dict set totals record [stitch $accepted]
    dict set totals end [list $t $start $currents]
    say [format "segments %d, tries %d, windows %d, steps %d, cpu %.1f s" [dict get $totals segments] \
        [dict get $totals tries] [dict get $totals windows] [dict get $totals steps] [dict get $totals cpu]]
    return $totals
}

proc segment::pick {modes state} {
    foreach mode $modes {
        lassign $mode terms phase
        if {[all_hold $terms $state]} { return $phase }
    }
    return long
}

# A stopped segment again from its own start state: its own steps up to a little before the stop, then
# a window of short steps over the stop (10 ns, then 5 and 2.5 ns on later tries, or half the segment's
# own step). Returns the folders to stitch with their start times, and the last run's result with its
# time local to the last folder.
proc segment::rescue {dir plan name try t start currents ceiling step stopLocal stops length totalsName} {
    upvar 1 $totalsName totals
    set back [expr {max($ceiling, 1e-7)}]
    set windowStep [expr {10e-9 / (1 << ($try - 1))}]
    if {$step > 0} { set windowStep [expr {$step / (2 << ($try - 1))}] }
    set answer [dict create status failed folders {} message "" time 0 stop "" currents {} steps 0 cpu 0]

    # the replay keeps the segment's own steps and its stops
    set tLocal 0.0
    set startNow $start
    set currentsNow $currents
    if {$stopLocal - $back > 0} {
        set sub [file join $dir ${name}_try${try}_replay]
        set result [ngspice $sub [deck $plan $t $start $currents $ceiling $step $length $stops [expr {$stopLocal - $back}]]]
        add totals $result
        if {[dict get $result status] eq "failed"} {
            dict set answer message "replay: [dict get $result message]"
            return $answer
        }
        dict lappend answer folders [list $t $sub]
        set tLocal [dict get $result time]
        set startNow [file join $sub end.ic]
        set currentsNow [dict merge $currents [dict get $result currents]]
        if {[dict get $result stop] ne ""} {
            # a watch came first: the replay ends there and the phases take over
            foreach key {status time stop currents steps cpu} { dict set answer $key [dict get $result $key] }
            return $answer
        }
    }

    # short steps over the stop
    set t1 [expr {$t + $tLocal}]
    set sub [file join $dir ${name}_try${try}_window]
    set windowLength [expr {min($back + 10e-6 * $try, $length - $tLocal)}]
    set result [ngspice $sub [deck $plan $t1 $startNow $currentsNow $windowStep $windowStep $windowLength $stops 0]]
    add totals $result
    dict incr totals windows
    if {[dict get $result status] eq "failed"} {
        dict set answer message "window of [format %g $windowStep] s steps: [dict get $result message]"
        return $answer
    }
    dict lappend answer folders [list $t1 $sub]
    foreach key {status time stop steps cpu} { dict set answer $key [dict get $result $key] }
    dict set answer currents [dict merge $currentsNow [dict get $result currents]]
    return $answer
}

# A window of a phase once more at half its step; the crossings of each node must agree with the window
# as run. Returns a line that says so, "" for a window in which no node crosses (not run again), or raises
# an error.
proc segment::verify {dir plan name t start currents step length stops folder nodes totalsName} {
    upvar 1 $totalsName totals
    set first [measure::read_raw [file join $folder segment.raw]]
    set any 0
    foreach item $nodes {
        lassign $item node threshold
        incr any [llength [measure::crossings [measure::column $first time] [measure::column $first $node] $threshold]]
    }
    if {$any == 0} { return "" }
    set sub [file join $dir ${name}_half]
    set half [expr {$step / 2.0}]
    set result [ngspice $sub [deck $plan $t $start $currents $half $half $length $stops 0]]
    add totals $result
    dict incr totals windows
    if {[dict get $result status] eq "failed"} { error "segment $name at half step: [dict get $result message]" }
    set second [measure::read_raw [file join $sub segment.raw]]
    set tolerance [expr {max(20 * $step, 0.01 * $length)}]
    set edges 0
    foreach item $nodes {
        lassign $item node threshold
        set a [measure::crossings [measure::column $first time] [measure::column $first $node] $threshold]
        set b [measure::crossings [measure::column $second time] [measure::column $second $node] $threshold]
        if {[llength $a] != [llength $b]} {
            error [format "segment %s: %s crosses %g V %d times at step %g s and %d times at half that step" \
                $name $node $threshold [llength $a] $step [llength $b]]
        }
        foreach x $a y $b {
            if {[lindex $x 1] ne [lindex $y 1] || abs([lindex $x 0] - [lindex $y 0]) > $tolerance} {
                error [format "segment %s: %s crosses %g V at %.9g s (%s) at step %g s and at %.9g s (%s) at half that step" \
                    $name $node $threshold [lindex $x 0] [lindex $x 1] $step [lindex $y 0] [lindex $y 1]]
            }
            incr edges
        }
    }
    set line [format "window %s (from %.9g s) at %g s and %g s steps: the same %d crossings" $name $t $step $half $edges]
    say "segment $line"
    return $line
}

# The record of accepted segments on one absolute time axis. A segment's first point repeats the seam,
# which the segment before already holds, so it is dropped.
proc segment::stitch {accepted} {
    set record [dict create]
    set first 1
    foreach item $accepted {
        lassign $item t0 folder
        set data [measure::read_raw [file join $folder segment.raw]]
        if {![dict exists $data time]} { error "segment: $folder/segment.raw has no time" }
        if {!$first && [lsort [dict keys $data]] ne [lsort [dict keys $record]]} {
            error "segment: $folder/segment.raw holds other vectors than the segments before"
        }
        set skip [expr {$first ? 0 : 1}]
        dict for {name values} $data {
            set values [lrange $values $skip end]
            if {$name eq "time"} { set values [lmap v $values {expr {$v + $t0}}] }
            dict lappend record $name {*}$values
        }
        set first 0
    }
    return $record
}

# An ngspice ASCII raw file of a record, which ngspice can load
proc segment::write_raw {path record title} {
    set names [dict keys $record]
    if {[lindex $names 0] ne "time"} { set names [concat time [lsearch -all -inline -not -exact $names time]] }
    set count [llength [dict get $record time]]
    set handle [open $path w]
    puts $handle "Title: $title"
    puts $handle "Date: stitched by the segment stepper"
    puts $handle "Plotname: Transient Analysis"
    puts $handle "Flags: real"
    puts $handle "No. Variables: [llength $names]"
    puts $handle "No. Points: $count"
    puts $handle "Variables:"
    set index 0
    foreach name $names {
        set kind [expr {$name eq "time" ? "time" : ([string match i(* $name] ? "current" : "voltage")}]
        puts $handle "\t$index\t$name\t$kind"
        incr index
    }
    puts $handle "Values:"
    set columns [lmap name $names {dict get $record $name}]
    for {set point 0} {$point < $count} {incr point} {
        set values [lmap column $columns {lindex $column $point}]
        puts $handle " $point\t[join $values "\n\t"]"
    }
    close $handle
}

# The deck's own lines after its tran, run by ngspice on the stitched record
proc segment::post {dir deckText record} {
    set plan [split_deck $deckText]
    set title [lindex [dict get $plan circuit] 0]
    write_raw [file join $dir stitched.raw] $record $title
    set lines [list "$title, measures on the stitched record" "rsegment_post segment_post 0 1" ".control"]
    lappend lines "op" "load ../stitched.raw"
    foreach line [dict get $plan post] { lappend lines $line }
    lappend lines ".endc" ".end"

    # a deck with no analysis of its own draws one complaint from batch mode, which is no fault here
    set folder [file join $dir post]
    run::prepare $folder [join $lines \n]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b run.sp > run.log 2>&1"}]
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    regsub -all {Error: incomplete or empty netlist\s+or no "\.plot", "\.print", or "\.fourier" lines in batch mode;\s+no simulations run!} $log "" checked
    set found [run::problems $checked]
    if {$status || [llength $found]} {
        error "measures on the stitched record failed in $folder: [expr {[llength $found] ? [lindex $found 0] : {ngspice exited with an error}}]"
    }
    return $log
}

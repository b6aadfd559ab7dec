# Deck assembly and ngspice runs for the hand-run targets and the bench commands

namespace eval run {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # loop breaks that a bench may instantiate: a copy of a block with one device terminal taken off its net
    variable openings {
        gh_ldo_open {subckt gh_ldo device XMNF terminal 2 net FB node FB_GATE}
    }

    # A block deck that a decision stopped is run again with its breakpoint gaps and largest step five
    # times, then twenty times shorter (run::ngspice_dense).
    variable dense_factors {5 20}

    # Every pulse of a whole-IP run keeps the pulse generator's width at its code within this fraction
    # (architecture, "Whole-IP benches").
    variable width_tolerance 0.05
}

proc run::fail {who message} {
    puts stderr "$who: $message"
    exit 1
}

# Include lines for the leaf cells, the controller and the kit's standard cells (hand runs)
proc run::netlist_includes {} {
    variable root
    set leaves [lsort [glob -nocomplain -directory [file join $root build netlist] *.spice]]
    if {[llength $leaves] == 0} { error "no netlists in build/netlist: run make netlist first" }
    set lines {}
    foreach path $leaves { lappend lines ".include $path" }
    lappend lines ".include [file join $root spice ctrl.spice]"
    lappend lines ".include $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [join $lines \n]
}

# Deck text: title, header, netlists, the bench body without its .end, parameter lines last
proc run::compose {benchPath header includes params} {
    variable root
    if {[catch {open $benchPath} handle]} { error "no bench deck $benchPath" }
    set lines [split [read $handle] \n]
    close $handle
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] ne ".end"} { lappend body $line }
    }
    set body [string map [list \$ROOT $root] [join $body \n]]
    set text [list [lindex $lines 0] $header $includes]
    set copies [open_copies $body $includes]
    if {$copies ne ""} { lappend text $copies }
    lappend text $body
    dict for {name value} $params { lappend text ".param $name=$value" }
    lappend text ".end"
    return [join $text \n]
}

# The loop-break copies that a deck body instantiates, made from the netlists that the include lines name
proc run::open_copies {body includes} {
    variable openings
    set wanted {}
    foreach line [split $body \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase x* [lindex $fields 0]]} { continue }
        set cell [lindex [lsearch -all -inline -not [lrange $fields 1 end] *=*] end]
        foreach name [dict keys $openings] {
            if {[string equal -nocase $cell $name] && $name ni $wanted} { lappend wanted $name }
        }
    }
    if {[llength $wanted] == 0} { return "" }
    set netlist {}
    foreach {- path} [regexp -all -inline -line -nocase {^\s*\.include\s+(\S+)\s*$} $includes] {
        if {[catch {open [string trim $path {"'}]} handle]} { error "cannot read $path" }
        lappend netlist [read $handle]
        close $handle
    }
    set copies {}
    foreach name $wanted {
        dict with openings $name {
            lappend copies [open_copy [join $netlist \n] $subckt $device $terminal $net $node $name]
        }
    }
    return [join $copies \n]
}

# A copy of subcircuit $subckt named $name, in which terminal $terminal (1 for the first node) of
# $device is moved from $net onto the new node $node, and $net and $node are added as its last two
# ports. A bench then opens the loop there with a source between the two, and the rest of the net
# keeps its load.
proc run::open_copy {text subckt device terminal net node name} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* [string trimleft $line]] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string trim [string range [string trimleft $line] 1 end]]"
        } else {
            lappend lines $line
        }
    }
    set start -1
    set index 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .subckt] && [string equal -nocase [lindex $fields 1] $subckt]} {
            if {$start >= 0} { error "subcircuit $subckt is defined twice" }
            set start $index
        }
        incr index
    }
    if {$start < 0} { error "no subcircuit $subckt in the netlist" }
    set header [regexp -all -inline {\S+} [lindex $lines $start]]
    set ports [lsearch -all -inline -not [lrange $header 2 end] *=*]
    if {[lsearch -nocase $ports $net] >= 0} { error "$net is a port of $subckt already" }
    set copy [list [join [concat .subckt $name [lrange $header 2 end] $net $node]]]
    set moved 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] .ends]} {
            lappend copy ".ends $name"
            if {$moved != 1} { error "no device $device in $subckt" }
            return [join $copy \n]
        }
        if {[lsearch -nocase $fields $node] >= 0} { error "$node is a node of $subckt already" }
        if {[string equal -nocase [lindex $fields 0] $device]} {
            if {$moved} { error "device $device is in $subckt twice" }
            if {![string equal -nocase [lindex $fields $terminal] $net]} {
                error "terminal $terminal of $device is on [lindex $fields $terminal], not $net"
            }
            set line [join [lreplace $fields $terminal $terminal $node]]
            set moved 1
        }
        lappend copy $line
    }
    error "subcircuit $subckt has no .ends"
}

# A run folder with the kit's .spiceinit at one thread and the deck as run.sp
proc run::prepare {dir deckText} {
    file mkdir $dir
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists [file join $dir .spiceinit]]} {
        file copy -force $spiceinit [file join $dir .spiceinit]
        set handle [open [file join $dir .spiceinit] a]
        puts $handle "set num_threads=1"
        close $handle
    }
    set handle [open [file join $dir run.sp] w]
    puts $handle $deckText
    close $handle
    set ::env(PDK) ihp-sg13g2
}

# Lines of a log that mean the run went wrong even where ngspice exited with 0
proc run::problems {log} {
    set found {}
    foreach pattern {{^\s*Error[: ].*$} {^.*simulation\(s\) aborted.*$} {^.*failed!.*$}} {
        foreach match [regexp -all -line -inline -nocase $pattern $log] { lappend found [string trim $match] }
    }
    return $found
}

# Run one deck in its own folder; returns the log text, raises an error when ngspice fails
proc run::ngspice {dir deckText} {
    run::prepare $dir $deckText
    set status [catch {exec -ignorestderr sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1"} message]
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {$status} { error "ngspice failed in $dir (see run.log)" }
    set found [run::problems $log]
    if {[llength $found]} { error "ngspice reported '[lindex $found 0]' in $dir/run.log" }
    return $log
}

# Run a block deck whose transient takes short steps from trains of breakpoints, whose spacings are its
# .param values named *_gap, the last definition of each as in ngspice. A decision taken inside one long
# step stops the run for good, and where that happens moves with any change of the circuit, so a run that
# the deck reports as stopped early is taken again with every gap, and the largest step of each tran line
# (its fourth value), divided by the next of $factors: a decision between the trains then falls in steps
# that are shorter too. Returns {log reruns}; any other failure is an error.
proc run::ngspice_dense {dir deckText bench {factors ""}} {
    variable dense_factors
    if {$factors eq ""} { set factors $dense_factors }
    set gaps [dict create]
    foreach {- name value} [regexp -all -inline -line -nocase {(?:^\.param\s+|\s)(\w+_gap)\s*=\s*(\S+)} $deckText] {
        dict set gaps $name [spice_value $value]
    }
    set steps [regexp -all -inline -line -nocase {^\s*\.?tran\s+\S+\s+\S+\s+\S+\s+[0-9.]+(?:e[-+]?[0-9]+)?[a-z]*(?:\s.*)?$} $deckText]
    set end [string last "\n.end" $deckText]
    set reruns 0
    set text $deckText
    while 1 {
        set folder [expr {$reruns ? [file join $dir rerun$reruns] : $dir}]
        if {![catch {ngspice $folder $text} log]} { return [list $log $reruns] }
        set message $log
        if {[catch {open [file join $folder run.log]} handle]} { error $message }
        set log [read $handle]
        close $handle
        if {![regexp -line "^$bench: transient stopped early" $log] || $reruns >= [llength $factors]} { error $message }
        if {([dict size $gaps] == 0 && [llength $steps] == 0) || $end < 0} {
            error "$message; the deck has no breakpoint gap or largest step to make denser"
        }
        set factor [lindex $factors $reruns]
        set stop [lindex [regexp -inline {Timestep too small; time = ([-+0-9.eE]+)} $log] 1]
        # not a line that starts with the bench's name, which says why a bench failed
        puts "note: the $bench transient stopped at [expr {$stop eq "" ? "an unknown time" : "$stop s"}], run again with its breakpoint gaps and largest step divided by $factor"
        incr reruns
        set lines [dict values [dict map {name value} $gaps {format ".param %s=%.6g" $name [expr {$value / $factor}]}]]
        set body [string range $deckText 0 $end]
        foreach line $steps {
            regexp -nocase {^(\s*\.?tran\s+\S+\s+\S+\s+\S+\s+)(\S+)(.*)$} $line -> head largest tail
            set body [string map [list $line [format "%s%.6g%s" $head [expr {[spice_value $largest] / $factor}] $tail]] $body]
        }
        set text "$body[join $lines \n][string range $deckText $end end]"
    }
}

# A SPICE number with its scale suffix
proc run::spice_value {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?} $text -> number suffix]} {
        error "'$text' is not a number"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
    if {$suffix eq ""} { return [expr {double($number)}] }
    return [expr {$number * [dict get $scale [string tolower $suffix]]}]
}

# Tables of one kind ([[spec]], [[bench]]) in sign-off configurations, each a dict of its one-line keys
# with quotes taken off, and at as a dict of lists; lists and tables of other kinds are skipped
proc run::toml_tables {paths kind} {
    set tables {}
    foreach path $paths {
        if {[catch {open $path} handle]} { error "cannot read $path" }
        set table [dict create]
        set inside 0
        foreach line [split [read $handle] \n] {
            set line [string trim $line]
            if {[string match {\[\[*} $line]} {
                if {$inside} { lappend tables $table }
                set inside [expr {$line eq "\[\[$kind\]\]"}]
                set table [dict create]
                continue
            }
            if {!$inside} { continue }
            if {[regexp {^at\s*=\s*\{(.*)\}\s*$} $line -> body]} {
                set at [dict create]
                foreach {- key list} [regexp -all -inline {(\w+)\s*=\s*(\[[^\]]*\]|"[^"]*"|[^,\s]+)} $body] {
                    dict set at $key [lmap v [split [string trim $list {[]}] ,] {string trim [string trim $v] \"}]
                }
                dict set table at $at
            } elseif {[regexp {^(\w+)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
                dict set table $key $value
            }
        }
        if {$inside} { lappend tables $table }
        close $handle
    }
    return $tables
}

# [[spec]] rows of sign-off configurations, those with a figure
proc run::spec_rows {paths} {
    return [lmap row [toml_tables $paths spec] {expr {[dict exists $row figure] ? $row : [continue]}}]
}

# One flip from rest (benches/flip_one.sp) at a code, with short steps placed from the pulse generator's
# width there. Returns {efficiency_pct width_s}, 0 for a code whose pulse rings the voltage back past
# zero; a missing pulse, or one more than 5 % off the pulse generator's width, is an error.
#
# The run is taken in segments: 50 ns steps, 2 ns over the START edge, and from the one-shot's ramp at
# 0.56 V to PULSE's fall 2 ns, then 0.5 ns while the switch turns off, because ngspice takes a latch flip
# inside one long step and can cut the pulse short or stop there.
proc run::one_flip {dir header includes vstore code startTime settleTime width} {
    variable root
    set params [dict create vstore $vstore code $code tstart $startTime]
    set deck [run::compose [file join $root benches flip_one.sp] $header $includes $params]

    # A pulse that may not have ended when the flip is measured (a one-shot far off its width) gets a
    # longer window, the pulse and the same settling after it, so that the flip is judged, not cut off.
    # The deck runs 1 us past the window at least.
    if {![regexp -line {^tran\s+(\S+)\s+(\S+)(.*)$} $deck line tranStep tranStop tranRest]} {
        error "benches/flip_one.sp has no tran line"
    }
    variable width_tolerance
    set longest [expr {(1 + $width_tolerance) * $width}]
    if {$longest > $settleTime} { set settleTime [expr {$settleTime + $longest}] }
    set stop [expr {$startTime + $settleTime + 1e-6}]
    if {$stop > [spice_value $tranStop] * (1 + 1e-9)} {
        set deck [string map [list $line [format "tran %s %.6g%s" $tranStep $stop $tranRest]] $deck]
    }
    set options [dict create \
        phases {
            long   {ceiling 50e-9 length 40e-6 watch {pulse_end}}
            start  {step 2e-9 length 1.2e-6}
            end    {step 2e-9 length 5e-6 watch {pulse_fall}}
            tail   {step 1e-9 length 0.15e-6 next settle}
            settle {ceiling 20e-9 length 1.5e-6 next long}
        } \
        watches {
            pulse_end  {when {xpulsegen.vc > 0.56} rest 0.1 phase end}
            pulse_fall {when {pulse < 0.6} rest 0.9 phase tail}
        } \
        schedule [list [list 0.0 long] [list [expr {$startTime - 0.2e-6}] start] [list [expr {$startTime + 1e-6}] long]]]
    set result [segment::run $dir $deck $options]
    set wave [dict get $result record]
    set times [measure::column $wave time]
    dict set wave vpn [lmap a [measure::column $wave v(vp)] b [measure::column $wave v(vn)] {expr {$a - $b}}]
    set handle [open [file join $dir flip.csv] w]
    puts $handle "time_s,vpn_v,il_a"
    foreach t $times vpn [dict get $wave vpn] current [measure::column $wave i(linductor)] { puts $handle "$t,$vpn,$current" }
    close $handle
    set pulses [measure::pulses $times [measure::column $wave v(pulse)] 0.6]
    if {[llength $pulses] != 1} { error "code $code: [llength $pulses] pulses where one was started" }
    lassign [lindex $pulses 0] rise fall
    set measured [expr {$fall - $rise}]
    if {abs($measured - $width) > $width_tolerance * $width} {
        error [format "code %d: a pulse of %.3f us where the pulse generator gives %.3f us" $code \
            [expr {$measured * 1e6}] [expr {$width * 1e6}]]
    }
    if {[catch {
        set value [measure::flip_efficiency $times [measure::column $wave vpn] \
            [expr {$startTime - 0.1e-6}] [expr {$startTime + $settleTime}]]
    } message]} {
        # a pulse so long that the voltage rings back past zero is a code that does not flip
        if {![string match "flip: the voltage never changed sign*" $message]} { error "code $code: $message" }
        return [list 0.0 $measured]
    }
    return [list $value $measured]
}

# name = number lines of a log
proc run::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            if {[string is double -strict $value]} { dict set figures $name $value }
        }
    }
    return $figures
}

# Argument checks shared by the make targets
proc run::is_number {value} {
    return [regexp -nocase {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?(f|p|n|u|m|k|meg|g|t)?$} $value]
}

proc run::check_number {who name value} {
    if {![is_number $value]} { fail $who "$name must be a number, not '$value'" }
}

proc run::check_code {who value} {
    if {![string is integer -strict $value] || $value < 0 || $value > 7} {
        fail $who "CODE must be a whole number from 0 to 7, not '$value'"
    }
}

# The pulse generator's width at a code, from its own deck on the IP's reference and LDO (benches/model_pulse.sp)
proc run::pulse_width {dir header includes vstore code} {
    variable root
    set deck [run::compose [file join $root benches model_pulse.sp] $header $includes [dict create vstore $vstore code $code]]
    set figures [run::figures [run::ngspice $dir $deck]]
    if {![dict exists $figures t_pulse_us]} { error "the pulse generator's deck printed no width" }
    return [expr {[dict get $figures t_pulse_us] * 1e-6}]
}

# Where a bench command runs and what it simulates: from the SIGNOFF_ variables under sign-off, or from
# a corner name for a hand run. Returns a dict of header, includes, dir, params (the corner's and the
# signoff run's parameters, lower case) and corner.
proc run::setting {who cornerName handDir} {
    variable root
    if {[info exists ::env(SIGNOFF_DIR)]} {
        foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
            if {![info exists ::env($name)]} { fail $who "$name is not set" }
        }
        set params [dict create]
        foreach name [array names ::env SIGNOFF_*] {
            set key [string tolower [string range $name 8 end]]
            if {$key ni {header netlist dir corner process temp seed} && [is_number $::env($name)]} {
                dict set params $key $::env($name)
            }
        }
        set dir [file normalize $::env(SIGNOFF_DIR)]
        file mkdir $dir
        set folded [file join $dir folded.spice]
        if {[catch {fold_fingers $::env(SIGNOFF_NETLIST) $folded} message]} { fail $who $message }
        return [dict create header ".include $::env(SIGNOFF_HEADER)" includes ".include $folded" \
            dir $dir params $params corner $::env(SIGNOFF_CORNER)]
    }
    if {[catch {corner::header $cornerName} header]} { fail $who $header }
    if {[catch {netlist_includes} includes]} { fail $who $includes }
    file delete -force $handDir
    return [dict create header $header includes $includes dir $handDir params [corner::params $cornerName] corner $cornerName]
}

# An extracted netlist with each drawn device's identical fingers folded into one instance with m. Magic
# writes every finger of a multi-finger device as an instance of its own (the bridge's four diodes alone
# are over 400), and the fingers of one device share their nets, so the fold loses nothing and saves
# most of the time of a step. A finger whose drain and source are swapped is the same device when its
# drain and source geometry are equal.
proc run::fold_fingers {in out} {
    if {[catch {open $in} handle]} { error "cannot read $in" }
    set lines [split [read $handle] \n]
    close $handle
    set kept {}
    set groups [dict create]
    set order {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 6 || ![string match -nocase x* [lindex $fields 0]] \
                || ![regexp {^sg13_(hv|lv)_(n|p)mos$} [lindex $fields 5]] || [regexp -nocase {(^|\s)m=} $line]} {
            lappend kept [list line $line]
            continue
        }
        lassign $fields name drain gate source bulk model
        set params [lrange $fields 6 end]
        set values [dict create]
        foreach item $params {
            if {[regexp {^([^=]+)=(.*)$} $item -> key value]} { dict set values $key $value }
        }
        if {$drain > $source && [dict exists $values ad] && [dict exists $values as] && [dict exists $values pd] \
                && [dict exists $values ps] && [dict get $values ad] eq [dict get $values as] \
                && [dict get $values pd] eq [dict get $values ps]} {
            lassign [list $source $drain] drain source
        }
        set key [list $drain $gate $source $bulk $model $params]
        if {![dict exists $groups $key]} {
            dict set groups $key [list $name 0]
            lappend kept [list group $key]
        }
        dict set groups $key [list [lindex [dict get $groups $key] 0] [expr {[lindex [dict get $groups $key] 1] + 1}]]
    }
    set handle [open $out w]
    foreach item $kept {
        lassign $item kind value
        if {$kind eq "line"} {
            puts $handle $value
        } else {
            lassign [dict get $groups $value] name count
            lassign $value drain gate source bulk model params
            puts $handle [join [concat $name $drain $gate $source $bulk $model $params [list m=$count]] " "]
        }
    }
    close $handle
}

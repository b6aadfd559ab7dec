#!/usr/bin/env tclsh
# Crossed corners: each block's shortest bench at the crossings of tcl/corner.tcl (slow and cold at
# high storage, fast and hot at low supply, passives against transistors, skewed N and P), outside CI.
#   tclsh tcl/crossed.tcl ?-jobs N? ?-render? ?CROSSING ...?   (-render rewrites the record from the last run)
# Writes build/crossed/table.md and doc/crossed.md (generated; the record of the last run).
# Rows are read from the sign-off configurations so that the record shows each figure beside its limit;
# the record gates nothing, and the locked corners are unchanged.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl corner.tcl]
source [file join $root tcl run.tcl]

# the shortest bench of each block, schematic netlists; pump, pulsegen and ctrl have no row
set benches {
    bridge      {block bridge       deck bridge.sp}
    pump        {block bridge       deck pump.sp        shown {t_rdy_s vs_end_v max_vds_v max_vgs_v}}
    sshi        {block sshi         deck sshi.sp}
    levelshift  {block levelshift   deck levelshift.sp}
    ref_start   {block reference    deck ref_start.sp}
    ldo         {block ldo          deck ldo.sp}
    ldo_loop    {block ldo          deck ldo_loop.sp}
    rdy_ramp    {block ldo          deck rdy_ramp.sp}
    zcd         {block zcd          deck zcd.sp}
    pulsegen    {block pulsegen     deck pulsegen.sp    shown {t_pulse_us hold_off_ns cut_lag_ns iq_na}}
    pulsegen_loop {block pulsegen   deck pulsegen_loop.sp}
    ctrl        {block ctrl         deck ctrl.sp        shown {sequence_errors width1_us refire_ns start3_lag_ns}}
    below_rdy   {block {whole IP}   deck below_rdy.sp}
}

set jobs 3
set render 0
set chosen {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set item [lindex $argv $i]
    if {$item eq "-render"} {
        set render 1
    } elseif {$item eq "-jobs"} {
        incr i
        set jobs [lindex $argv $i]
        if {![string is integer -strict $jobs] || $jobs < 1} { run::fail crossed "-jobs needs a count, not '$jobs'" }
    } else {
        lappend chosen $item
    }
}
if {[llength $chosen] == 0} { set chosen [corner::crossed_names] }
foreach name $chosen {
    if {$name ni [corner::crossed_names]} { run::fail crossed "unknown crossing '$name' (known: [join [corner::crossed_names] {, }])" }
}

if {[catch {run::spec_rows [glob [file join $root signoff *.toml]]} rows]} { run::fail crossed $rows }

# Benches that the sign-off runs through a command rather than as a plain deck: a block deck that a
# decision stops is run again with denser breakpoint gaps (tcl/block.tcl), a whole-IP deck in segments
# (tcl/stepped.tcl). The crossings run them the same way, through tcl/sim.tcl; every other deck runs
# plainly, as the sign-off runs it, so a stop there is a failure here too.
if {[catch {run::toml_tables [glob [file join $root signoff *.toml]] bench} benchTables]} { run::fail crossed $benchTables }
set viaSim {}
foreach table $benchTables {
    if {[dict exists $table command] && [regexp {^tclsh tcl/(?:block|stepped)\.tcl (\w+)$} [dict get $table command] -> name]} {
        lappend viaSim $name
    }
}

# the cross product of a row's at, one dict per parameter set
proc at_sets {row} {
    set product [list [dict create]]
    dict for {key values} [dict get $row at] {
        set next {}
        foreach partial $product { foreach v $values { lappend next [dict merge $partial [dict create $key $v]] } }
        set product $next
    }
    return $product
}

# every parameter set that a bench's rows ask for, or the corner's own when none does
proc param_sets {rows bench} {
    set sets {}
    foreach row $rows {
        if {[lindex [split [dict get $row figure] .] 0] ne $bench || ![dict exists $row at]} { continue }
        foreach set [at_sets $row] { if {$set ni $sets} { lappend sets $set } }
    }
    if {[llength $sets] == 0} { return [list [dict create]] }
    return $sets
}

# a row judges a run when the run's parameters are one of its sets
proc row_covers {row set} {
    if {![dict exists $row at]} { return 1 }
    return [expr {$set in [at_sets $row]}]
}

if {[catch {run::netlist_includes} includes]} { run::fail crossed $includes }
set out [file join $root build crossed]
if {!$render} {
    file delete -force $out
    file mkdir $out
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set dirty [expr {[string length [exec git -C $root status --porcelain --untracked-files=no]] ? " with uncommitted changes" : ""}]
    set handle [open [file join $out run.txt] w]
    puts $handle "from commit $commit$dirty, on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC"
    close $handle
} elseif {![file exists [file join $out run.txt]]} {
    run::fail crossed "no earlier run in build/crossed to render"
}

# the job list: one run folder each
set queue {}
foreach crossing $chosen {
    foreach {bench info} $benches {
        foreach set [param_sets $rows $bench] {
            set params [dict merge [corner::params $crossing] $set]
            set tag [join [concat $bench [lmap {k v} $set {string cat $k _ $v}]] _]
            set dir [file join $out $crossing $tag]
            lappend queue [list $crossing $bench $set $dir]
            if {$render} { continue }
            if {$bench in $viaSim} {
                file mkdir $dir
                set handle [open [file join $dir command] w]
                puts $handle [concat [list tclsh [file join $root tcl sim.tcl] $bench $crossing] [lmap {k v} $set {string cat $k = $v}]]
                close $handle
                continue
            }
            set deck [run::compose [file join $root benches [dict get $info deck]] [corner::header $crossing] $includes $params]
            run::prepare $dir $deck
        }
    }
}

# at most $jobs ngspice runs at once, one thread each
set ::env(PDK) ihp-sg13g2
set running {}
set done {}
if {$render} {
    foreach job $queue {
        if {![file exists [file join [lindex $job 3] rc]]} { run::fail crossed "[lindex $job 3] has not run" }
    }
    set done $queue
    set queue {}
}
while {[llength $queue] > 0 || [llength $running] > 0} {
    while {[llength $running] < $jobs && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set dir [lindex $job 3]
        if {[file exists [file join $dir command]]} {
            # tcl/sim.tcl keeps its own folder under build/sim; run.log here holds what it printed
            exec sh -c "cd '$dir' && sh command > run.log 2>&1; echo \$? > rc" &
        } else {
            exec sh -c "cd '$dir' && ngspice -b run.sp > run.log 2>&1; echo \$? > rc" &
        }
        lappend running $job
    }
    after 2000
    set still {}
    foreach job $running {
        if {[file exists [file join [lindex $job 3] rc]]} { lappend done $job } else { lappend still $job }
    }
    set running $still
}

# the record
proc fmt {value} { return [format %.4g $value] }
set lines {}
set misses 0
set failures 0
foreach job $done {
    lassign $job crossing bench set dir
    set handle [open [file join $dir rc]]; set rc [string trim [read $handle]]; close $handle
    set handle [open [file join $dir run.log]]; set log [read $handle]; close $handle
    set figures [run::figures $log]
    set problems {}
    if {$rc ne "0"} { lappend problems "[expr {$bench in $viaSim ? "tcl/sim.tcl" : "ngspice"}] exited with $rc" }
    lappend problems {*}[run::problems $log]
    foreach match [regexp -all -line -inline "^(?:$bench|sim): .*\$" $log] { lappend problems [string trim $match] }
    # a rerun with denser gaps is how the sign-off runs this bench too, but the record says so
    foreach match [regexp -all -line -inline {^note: .*$} $log] { lappend problems [string trim $match] }
    # the first two distinct ones, so that a run that fails everywhere stays one line
    set distinct {}
    foreach problem $problems { if {$problem ni $distinct} { lappend distinct $problem } }
    set problems [lrange $distinct 0 1]
    set where [expr {[dict size $set] ? [join [lmap {k v} $set {string cat $k = $v}] ", "] : "-"}]
    set judged 0
    set failed [expr {$rc ne "0"}]
    foreach row $rows {
        lassign [split [dict get $row figure] .] rowBench figure
        if {$rowBench ne $bench || [dict exists $row samples] || ![row_covers $row $set]} { continue }
        set judged 1
        set limit [string trim "[expr {[dict exists $row min] ? "min [dict get $row min]" : ""}] [expr {[dict exists $row max] ? "max [dict get $row max]" : ""}]"]
        if {![dict exists $figures $figure]} {
            set verdict "no figure"
            set failed 1
        } else {
            set v [dict get $figures $figure]
            set ok [expr {(![dict exists $row min] || $v >= [dict get $row min]) && (![dict exists $row max] || $v <= [dict get $row max])}]
            set verdict [expr {$ok ? "within" : "MISSED"}]
            if {!$ok} { incr misses }
            set figure "$figure = [fmt $v]"
        }
        lappend lines "| $crossing | $bench | $where | [dict get $row name] | $figure | $limit | $verdict | [join $problems {; }] |"
    }
    if {!$judged} {
        set picked {}
        foreach name [dict get $benches $bench shown] {
            lappend picked [expr {[dict exists $figures $name] ? "$name = [fmt [dict get $figures $name]]" : "$name missing"}]
            if {![dict exists $figures $name]} { lappend problems "no $name" }
        }
        set shown [join $picked ", "]
        set verdict [expr {[llength $problems] ? "FAILED" : "ran"}]
        if {[llength $problems]} { set failed 1 }
        lappend lines "| $crossing | $bench | $where | (no row) | $shown | - | $verdict | [join $problems {; }] |"
    }
    if {$failed} { incr failures }
}

set handle [open [file join $out run.txt]]; set runName [string trim [read $handle]]; close $handle
set head [list \
    "# Crossed corners" "" \
    "Generated by \`make crossed\` (tcl/crossed.tcl), run $runName. Do not edit." "" \
    "Each block's shortest bench, schematic netlists, no mismatch, at crossings inside the specification's ranges that the tt, slow and fast corners do not reach. This is a hand run outside CI: it gates nothing, and the sign-off corners are unchanged. Rows are the sign-off rows of the bench, with their limits; a bench with no row shows its main figures and whether it reported a problem." "" \
    "| crossing | MOS | temperature | storage | VDD source in benches | resistors, capacitors, HBT |" \
    "|---|---|---|---|---|---|"]
foreach crossing $chosen {
    set c [corner::get $crossing]
    lappend head "| $crossing | [dict get $c process] | [dict get $c temp] C | [dict get $c vstore] V | [dict get $c vdd] V | [dict get $c res] / [dict get $c cap] / [dict get $c hbt] |"
}
lappend head "" "Rows missed: $misses. Runs that failed or gave no figure: $failures." "" \
    "| crossing | bench | parameters | row | figure | limit | verdict | problems seen in the log |" \
    "|---|---|---|---|---|---|---|---|"
set text [join [concat $head [lsort $lines]] \n]
foreach path [list [file join $out table.md] [file join $root doc crossed.md]] {
    set handle [open $path w]; puts $handle $text; close $handle
}
puts $text

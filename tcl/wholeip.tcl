# Where the whole IP takes its decisions, for the segment stepper: the node that leads each decision,
# the phase of short steps it needs, and the states that keep the steps short; and the checks that the
# circuit did its job

namespace eval wholeip {}

# The instance name of the top in a deck, or "" for a deck without it
proc wholeip::instance {deckText} {
    foreach line [split $deckText \n] {
        if {[regexp -nocase {^\s*(x\S+)\s.*\sgh_top\s*$} $line -> name]} { return [string tolower $name] }
    }
    return ""
}

# Stepper options for a deck whose top is instance ip. long: ceiling and length of the long steps;
# width: the pulse generator's width at the deck's code, which each pulse must keep within 5 %
#
# Each side of the detector trips on one of two paths. Off its clamp, the slope comparator's output (cmp)
# rises 25 to 31 us before the trip while the side is free (free above 0.6 V); on its clamp, quiet rises
# about 10 us before it as the clamp current falls through 13.5 uA, with the side armed. Either way the
# idle node, resting at VS, is 0.1 V down 2 to 5 us before the edge, which then runs through the
# controller, the one-shot and the switch driver in nanoseconds. So cmp or quiet at 0.1 V starts medium
# steps and idle 0.1 V under VS a window of 2 ns steps. Once
# the level node leaves ground the controller's registers clock and clear one another within a few
# hundred ps, which 2 ns steps did not carry in the controller's own bench, so 0.5 ns steps take the
# next 300 ns. The one-shot's ramp (vc) reaches
# VREF 0.5 to 2.5 us after 0.56 V, and 2 ns steps hold until PULSE has fallen. An
# idle node recharges through a few nA and is taken in 10 ns steps while it passes its inverter. The
# switch's floating latch and driver turn off within a few ns of PULSE falling, with the inductor's
# remaining current throwing LX onto a catch diode, so 1 ns steps follow PULSE's fall for 150 ns and at
# most 20 ns for 1.5 us more (one flip at code 4 read the same to 0.0002 pp as with 0.5 ns for 300 ns and
# 2 ns for 1.5 us, at tt, slow and fast, schematic, with a quarter fewer steps).
#
# mode1: a longer ceiling for the long steps before Rdy, where only the pump's diodes move
proc wholeip::options {ip {long {20e-6 5e-3}} {width ""} {mode1 ""}} {
    lassign $long ceiling length
    set phases [dict create \
        long     [list ceiling $ceiling length $length watch {zcd_p zcd_n quiet_p quiet_n free_p free_n reset_p reset_n drop_p drop_n rdy_near rdy hold hold_near timer_near}] \
        rdy_approach {ceiling 1e-6 length 1e-3 watch {rdy hold hold_snap}} \
        hold_approach {ceiling 1e-6 length 2e-3 watch {hold_snap hold rdy_near rdy}} \
        approach {ceiling 50e-9 length 50e-6 watch {near_p near_n drop_p drop_n}} \
        edge     {step 2e-9 length 3e-6 watch {fire_p fire_n}} \
        fine     {step 0.5e-9 length 0.3e-6} \
        pulse    {ceiling 50e-9 length 40e-6 watch {pulse_end near_p near_n drop_p drop_n}} \
        end      {step 2e-9 length 5e-6 watch {pulse_fall}} \
        tail     {step 1e-9 length 0.15e-6 next settle} \
        settle   {ceiling 20e-9 length 1.5e-6 watch {drop_p drop_n}} \
        reset    {step 10e-9 length 10e-6 watch {drop_p drop_n}} \
        drop     {step 2e-9 length 2e-6} \
        rdy      {step 10e-9 length 30e-6} \
        timer    {ceiling 50e-9 length 200e-6 watch {rdy_edge}}]

    set enabled [list [list $ip.rdy_vs > 1.0]]
    set watches [dict create]
    foreach side {p n} {
        set free [concat $enabled [list [list $ip.xzcd.free_$side > 0.6]]]
        dict set watches zcd_$side [list when [list $ip.xzcd.cmp_$side > 0.1] rest 0.05 phase approach if $free]
        dict set watches quiet_$side [list when [list $ip.xzcd.quiet_$side > 0.1] rest 0.05 phase approach if $enabled]
        # a slope path released while its comparator is already up trips as free passes the trip stack
        set rising [concat $enabled [list [list $ip.xzcd.cmp_$side > 0.1]]]
        dict set watches free_$side [list when [list $ip.xzcd.free_$side > 0.5] rest 0.3 phase approach if $rising]
        dict set watches near_$side [list when [list $ip.xzcd.idle_$side < -0.1 vs] rest -0.02 phase edge if $enabled]
        dict set watches reset_$side [list when [list $ip.xzcd.idle_$side > 0.35] rest 0.1 phase reset if $enabled]
        dict set watches fire_$side [list when [list $ip.xzcd.level_$side > 0.3] rest 0.1 phase fine]
        # The level node falls by about 1 mV/ns once the idle node has recovered, and that fall clocks the
        # controller's registers. Taken in 10 ns steps it cleared a register whose reset was not asserted
        # (tt, 10.23 ms into the steady-state cycle), so the fall gets 2 ns steps from 1.05 V down.
        dict set watches drop_$side [list when [list $ip.xzcd.level_$side < 1.05] rest 1.12 phase drop if $enabled]
    }
    # Rdy: the comparator's decision node creeps from 1 to 40 mV over 100 us to 1 ms as the storage rises
    # and then regenerates in about 2 us; HOLD sags a few tens of mV over about 20 us before its Schmitt
    # trigger turns and, at a held storage level, lets the decision follow at once
    set charged [list [list vs > 1.0]]
    set released [list [list vs > 1.0] [list $ip.hold < 0.3]]
    dict set watches rdy_near [list when [list $ip.xldo.y > 0.01] rest 0.005 phase rdy_approach if $released]
    dict set watches rdy [list when [list $ip.xldo.y > 0.04] rest 0.02 phase rdy if $released]
    dict set watches hold [list when [list $ip.hold < -0.03 vs] rest -0.005 phase rdy if $charged]

    # HOLD's Schmitt trigger: its lower internal node (hn) rests about 0.4 to 0.6 V under VS and falls
    # over a few hundred us as the timer node rises, and the trigger turns once hn is near 0.4 V
    dict set watches hold_near [list when [list $ip.xldo.hn < -0.8 vs] rest -0.7 phase hold_approach if $charged]
    dict set watches hold_snap [list when [list $ip.xldo.hn < 0.55] rest 0.7 phase rdy if $charged]
    # RDY follows RDYVS by 0.5 to 1 ms: the settling timer climbs about 1 mV/us to its Schmitt trigger at
    # 0.66 to 0.72 V, RDYB then falls in 50 to 350 ns and RDY releases the controller and the one-shot
    set timing [list [list $ip.xldo.timer > 0.55]]
    dict set watches timer_near [list when [list $ip.xldo.timer > 0.62] rest 0.3 phase timer if $charged]
    dict set watches rdy_edge [list when [list $ip.xldo.rdyb < 1.0] rest 1.1 phase rdy if $timing]
    dict set watches pulse_end [list when [list $ip.xpulsegen.vc > 0.56] rest 0.1 phase end]
    dict set watches pulse_fall [list when [list $ip.pulse < 0.6] rest 0.9 phase tail]

    # a state in the middle of a decision keeps its short steps
    set modes [list \
        [list [list [list $ip.pulse > 0.6] [list $ip.xpulsegen.vc > 0.56]] end] \
        [list [list [list $ip.pulse > 0.6]] pulse] \
        [list [concat $charged [list [list $ip.xldo.hn < 0.55] [list $ip.hold > -0.3 vs]]] rdy] \
        [list [concat $charged [list [list $ip.xldo.hn < -0.8 vs] [list $ip.hold > -0.3 vs]]] hold_approach] \
        [list [concat $released [list [list $ip.xldo.y > 0.01] [list $ip.xldo.y < 0.04]]] rdy_approach] \
        [list [concat $charged [list [list $ip.xldo.timer > 0.62] [list $ip.xldo.rdyb > 1.0]]] timer]]
    foreach side {p n} {
        # an idle node that recovers after its trip passes the same levels, with the path blocked or disarmed
        lappend modes [list [concat $enabled [list [list $ip.xzcd.cmp_$side > 0.35] [list $ip.xzcd.free_$side > 0.6] \
            [list $ip.xzcd.idle_$side < -0.1 vs] [list $ip.xzcd.idle_$side > 0.6] [list $ip.xzcd.level_$side < 0.3]]] edge]
        lappend modes [list [concat $enabled [list [list $ip.xzcd.quiet_$side > 0.1] [list $ip.xzcd.armed_$side > 0.5] \
            [list $ip.xzcd.idle_$side < -0.1 vs] [list $ip.xzcd.idle_$side > 0.6] [list $ip.xzcd.level_$side < 0.3]]] edge]
        lappend modes [list [concat $enabled [list [list $ip.xzcd.cmp_$side > 0.1] [list $ip.xzcd.free_$side > 0.6] \
            [list $ip.xzcd.idle_$side > 0.6] [list $ip.xzcd.level_$side < 0.3]]] approach]
        lappend modes [list [concat $enabled [list [list $ip.xzcd.quiet_$side > 0.1] [list $ip.xzcd.armed_$side > 0.5] \
            [list $ip.xzcd.idle_$side > 0.6] [list $ip.xzcd.level_$side < 0.3]]] approach]
        lappend modes [list [concat $enabled [list [list $ip.xzcd.idle_$side > 0.4] [list $ip.xzcd.level_$side > 0.02] \
            [list $ip.xzcd.level_$side < 1.05]]] drop]
        lappend modes [list [concat $enabled [list [list $ip.xzcd.idle_$side > 0.35] [list $ip.xzcd.idle_$side < 0.9]]] reset]
    }

    # In mode 1 the Rdy comparator begins its decision within one long step of VS reaching its threshold
    # (1.597 to 1.599 V), so 5 us steps take VS from 1.57 V on.
    if {$mode1 ne ""} {
        set longWatches [dict get $phases long watch]
        dict set phases mode1 [dict merge [dict get $phases long] [dict create ceiling $mode1 watch [concat $longWatches vs_near]]]
        dict set phases mode1_near [dict merge [dict get $phases long] [dict create ceiling 5e-6 length 2e-3]]
        dict set watches vs_near [list when [list vs > 1.57] rest 1.5 phase mode1_near if [list [list $ip.rdy_vs < 0.5]]]
        lappend modes [list [list [list vs > 1.57] [list vs < 1.62] [list $ip.rdy_vs < 0.5]] mode1_near]
        lappend modes [list [list [list $ip.rdy_vs < 0.5]] mode1]
    }

    set options [dict create phases $phases watches $watches modes $modes windows 40 \
        save [list $ip.pulse $ip.xsshi.a $ip.xsshi.cs] \
        verify [list fine [list [list v($ip.start) 0.6] [list v($ip.pulse) 0.6]]]]
    if {$width ne ""} {
        dict set options group [list edge settle [list wholeip::check_pulse $ip $width] {approach edge fine pulse end tail settle}]
    }
    return $options
}

# One decision from a detector edge to the pulse's end: a single whole pulse within 5 % of its width,
# and the switch's latch back at rest. Returns "" or what went wrong.
proc wholeip::check_pulse {ip width record} {
    set times [measure::column $record time]
    if {[catch {measure::pulses $times [measure::column $record v($ip.pulse)] 0.6} pulses]} { return $pulses }
    if {[llength $pulses] != 1} { return "[llength $pulses] pulses" }
    lassign [lindex $pulses 0] rise fall
    set measured [expr {$fall - $rise}]
    if {abs($measured - $width) > $::run::width_tolerance * $width} {
        return [format "a pulse of %.3f us where the pulse generator gives %.3f us" [expr {$measured * 1e6}] [expr {$width * 1e6}]]
    }
    set rest [expr {[lindex [measure::column $record v($ip.xsshi.a)] end] - [lindex [measure::column $record v($ip.xsshi.cs)] end]}]
    if {$rest < 1.0} { return [format "the switch latch is not at rest after the pulse (a %.2f V over the common source)" $rest] }
    return ""
}

# The circuit did its job over a record: MODE2_VS after LINKOFF_VS, one pulse for each zero crossing of the
# transducer current after mode 2 begins (in the half period centred on that zero, up to until or the
# record's end), none between MODE2_VS and the first of those, each within 5 % of width, and the switch
# latch at rest after each. Returns a dict of figures and a list of faults.
proc wholeip::sequence {record ip freq width {until ""}} {
    set times [measure::column $record time]
    set faults {}
    set figures [dict create]
    set link [measure::crossings $times [measure::column $record v($ip.linkoff_vs)] 0.7]
    set mode [measure::crossings $times [measure::column $record v($ip.mode2_vs)] 0.7]
    set linkRise [lsearch -inline -index 1 $link rise]
    set modeRise [lsearch -inline -index 1 $mode rise]
    if {$modeRise eq ""} {
        lappend faults "MODE2_VS never rose"
        return [list $figures $faults]
    }
    set tMode [lindex $modeRise 0]
    dict set figures t_mode2_s $tMode
    if {$linkRise eq "" || [lindex $linkRise 0] > $tMode} { lappend faults "MODE2_VS rose before LINKOFF_VS" }

    set pulses [measure::pulses $times [measure::column $record v($ip.pulse)] 0.6]
    set starts [lmap pulse $pulses {lindex $pulse 0}]
    set half [expr {0.5 / $freq}]
    if {$until eq ""} { set until [lindex $times end] }
    lassign [measure::per_zero $starts $half $tMode $until] lead counts
    dict set figures pulses_per_zero $counts
    dict set figures pulse_from_zero_us [lmap x [measure::from_zero $starts $half] { format %.1f [expr {$x * 1e6}] }]
    # the edge that sets MODE2 starts no pulse, so none may come before the next zero's window
    if {$lead != 0} { lappend faults "$lead pulses between MODE2_VS and the window of the next zero" }
    set index 0
    foreach n $counts {
        if {$n != 1} { lappend faults "$n pulses in the window of zero $index after mode 2 began" }
        incr index
    }
    set widths {}
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend widths [format %.3f [expr {($fall - $rise) * 1e6}]]
        if {abs(($fall - $rise) - $width) > $::run::width_tolerance * $width} {
            lappend faults [format "the pulse at %.6f s lasts %.3f us, the pulse generator gives %.3f us" \
                $rise [expr {($fall - $rise) * 1e6}] [expr {$width * 1e6}]]
        }
        set after [expr {$fall + 2e-6}]
        if {$after < [lindex $times end]} {
            set rest [expr {[measure::value_at $times [measure::column $record v($ip.xsshi.a)] $after] \
                - [measure::value_at $times [measure::column $record v($ip.xsshi.cs)] $after]}]
            if {$rest < 1.0} { lappend faults [format "the switch latch is not at rest 2 us after the pulse at %.6f s" $rise] }
        }
    }
    dict set figures pulse_widths_us $widths
    return [list $figures $faults]
}

# The setting of a whole-IP run at a held storage level (quiescent, resume), with the trim code in its
# parameters and the pulse generator's width at that code in width; a missing level or width fails the run.
# A hand run holds the corner's own level unless VSTORE is given.
proc wholeip::held_setting {who argv code} {
    if {![info exists ::env(SIGNOFF_DIR)] && ([llength $argv] < 1 || [llength $argv] > 2)} {
        run::fail $who "usage: tclsh tcl/$who.tcl CORNER ?VSTORE?"
    }
    lassign $argv cornerName vstore
    if {$vstore ne ""} { run::check_number $who VSTORE $vstore }
    set setting [run::setting $who $cornerName [file join $::run::root build $who [join [concat $cornerName $vstore] _]]]
    set params [dict get $setting params]
    if {$vstore ne ""} { dict set params vstore $vstore }
    if {![dict exists $params vstore]} { run::fail $who "no storage level (vstore)" }
    dict set params code $code
    dict set setting params $params
    set dir [dict get $setting dir]
    file mkdir $dir
    if {[catch {run::pulse_width [file join $dir width] [dict get $setting header] [dict get $setting includes] \
            [dict get $params vstore] $code} width]} {
        run::fail $who "pulse generator: $width"
    }
    dict set setting width $width
    return $setting
}

# The stepper's counts of a whole-IP run, printed the same way by every whole-IP command
proc wholeip::counts {result} {
    foreach key {segments tries windows steps} { puts "$key = [dict get $result $key]" }
    puts [format "cpu_s = %.1f" [dict get $result cpu]]
    puts "verified: [dict get $result verified]"
}

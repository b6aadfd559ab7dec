# Tests of the waveform measurements
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tcl measure.tcl]
set cases [file join $root tests cases]

proc load {name} {
    return [measure::read_raw [file join $::cases $name]]
}

# flip efficiency
test flip-known "a flip from -2.10 V to 1.47 V reads 70.0%" -body {
    set data [load flip_70.raw]
    format %.1f [measure::flip_efficiency [measure::column $data time] [measure::column $data v(vpn)] 5e-6 40e-6]
} -result 70.0

test flip-pins-swapped "the same flip seen from the other pin reads 70.0% too" -body {
    set data [load flip_70_swapped_pins.raw]
    format %.1f [measure::flip_efficiency [measure::column $data time] [measure::column $data v(vpn)] 5e-6 40e-6]
} -result 70.0

test flip-no-sign-change "a waveform that keeps its sign is caught" -body {
    set data [load flip_no_sign_change.raw]
    measure::flip_efficiency [measure::column $data time] [measure::column $data v(vpn)] 5e-6 40e-6
} -returnCodes error -match glob -result "flip: the voltage never changed sign*"

test flip-window-before-edge "measuring from after the flip is caught, not read as a flip" -body {
    set data [load flip_70.raw]
    measure::flip_efficiency [measure::column $data time] [measure::column $data v(vpn)] 35e-6 40e-6
} -returnCodes error -match glob -result "flip: the voltage never changed sign*"

test flip-half-swing "a flip to half the magnitude reads 50%, not 70%" -body {
    set times {0 1e-6 2e-6 3e-6}
    format %.1f [measure::flip_efficiency $times {2.0 2.0 -1.0 -1.0} 0 3e-6]
} -result 50.0

# raw files
test raw-garbled "a garbled number fails" -body {
    load garbled.raw
} -returnCodes error -match glob -result "raw: *no number*"

test raw-truncated "a truncated file fails" -body {
    load truncated.raw
} -returnCodes error -match glob -result "raw: *truncated or garbled*"

test raw-missing "a missing file fails" -body {
    load no_such_file.raw
} -returnCodes error -match glob -result "raw: cannot open*"

test raw-missing-variable "asking for a variable that is not there fails" -body {
    measure::column [load ramp.raw] v(vdd)
} -returnCodes error -match glob -result "raw: no variable v(vdd)*"

# average power
test power-known "2.5 V against 4 uA with a sine ripple over whole periods averages 10 uW" -body {
    set data [load power.raw]
    set watts [measure::average_product [measure::column $data time] [measure::column $data v(vs)] \
        [measure::column $data i(vmeter)] 0 5e-3]
    format %.3f [expr {$watts * 1e6}]
} -result 10.000

test power-window-outside "a window beyond the waveform fails" -body {
    set data [load power.raw]
    measure::average_product [measure::column $data time] [measure::column $data v(vs)] \
        [measure::column $data i(vmeter)] 0 1.0
} -returnCodes error -match glob -result "average: window outside*"

# time to threshold
test time-known "a ramp of 4 V/s crosses 1.6 V at 0.4 s" -body {
    set data [load ramp.raw]
    format %.4f [measure::time_to [measure::column $data time] [measure::column $data v(vs)] 1.6]
} -result 0.4000

test time-never "a threshold never reached fails" -body {
    set data [load ramp.raw]
    measure::time_to [measure::column $data time] [measure::column $data v(vs)] 5.0
} -returnCodes error -result "time_to: never reaches 5.0"

# best of a set, in both orders
test best-first-larger "the larger value wins when it comes first" -body {
    measure::best {4 71.5 5 68.2}
} -result 4

test best-second-larger "the larger value wins when it comes second" -body {
    measure::best {3 68.2 4 71.5}
} -result 4

test best-empty "an empty set fails" -body {
    measure::best {}
} -returnCodes error -result "best: nothing to choose from"

test best-not-number "a figure that is no number fails" -body {
    measure::best {3 68.2 4 nan?}
} -returnCodes error -match glob -result "best: *no number"

# edges and pulses
test crossings-known "a rise through 0.6 V at 1.5 us and a fall at 3.5 us, in that order" -body {
    lmap c [measure::crossings {0 1e-6 2e-6 3e-6 4e-6} {0 0 1.2 1.2 0} 0.6] {
        list [format %.2f [expr {[lindex $c 0] * 1e6}]] [lindex $c 1]
    }
} -result {{1.50 rise} {3.50 fall}}

test pulses-width "a 2 us pulse reads 2 us, not 4 or 1" -body {
    set p [lindex [measure::pulses {0 1e-6 2e-6 3e-6 4e-6 5e-6} {0 0 1.2 1.2 0 0} 0.6] 0]
    format %.2f [expr {([lindex $p 1] - [lindex $p 0]) * 1e6}]
} -result 2.00

test pulses-unended "a pulse still high at the end fails" -body {
    measure::pulses {0 1e-6 2e-6} {0 1.2 1.2} 0.6
} -returnCodes error -match glob -result "pulses: a pulse from * has not ended*"

test pulses-high-at-start "a waveform high at its start has a pulse from its first sample" -body {
    lmap t [lindex [measure::pulses {0 1e-6 2e-6 3e-6} {1.2 1.2 0 0} 0.6] 0] {format %.2f [expr {$t * 1e6}]}
} -result {0.00 1.50}

test value-at-interpolated "a value between two samples is interpolated" -body {
    format %.3f [measure::value_at {0 1 2} {0.0 1.0 3.0} 1.5]
} -result 2.000

test value-at-outside "a time outside the waveform fails" -body {
    measure::value_at {0 1 2} {0.0 1.0 3.0} 2.5
} -returnCodes error -match glob -result "value_at: * outside*"

test extremes-both-orders "the lowest and highest are found whichever comes first" -body {
    list [measure::extremes {0 1 2 3 4} {1.20 1.10 1.30 1.20 1.20} 0 4] \
        [measure::extremes {0 1 2 3 4} {1.20 1.30 1.10 1.20 1.20} 0 4]
} -result {{1.1 1.3} {1.1 1.3}}

test zero-windows-count "one pulse at each zero reads as ones, early or late; a doubled and a missing one as 2 and 0" -body {
    list [measure::per_zero {5.01e-3 7.42e-3 10.05e-3} 2.5e-3 3.0e-3 11.5e-3] \
        [measure::per_zero {5.01e-3 5.90e-3 10.05e-3} 2.5e-3 3.0e-3 11.5e-3]
} -result {{0 {1 1 1}} {0 {2 0 1}}}

test zero-windows-whole "only whole windows after the start are counted, and a start before the first is the lead" -body {
    measure::per_zero {3.2e-3 5.1e-3} 2.5e-3 3.0e-3 6.5e-3
} -result {1 1}

test zero-windows-edges "a flip 7 us before its zero and one 190 us after the last fall in their own windows" -body {
    measure::per_zero {9.9933e-3 12.69e-3} 2.5e-3 8.0e-3 14.0e-3
} -result {0 {1 1}}

test zero-offsets "each start's time from its nearest zero, negative before it" -body {
    lmap x [measure::from_zero {240.19e-3 242.419e-3} 2.5e-3] { format %.1f [expr {$x * 1e6}] }
} -result {190.0 -81.0}

cleanupTests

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

cleanupTests

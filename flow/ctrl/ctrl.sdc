# Timing constraints of the controller

set period 10.0
set load 0.010

# Event clocks
# The controller has no clock, so ZP and ZN stand in as 10 ns clocks. Zero crossings come at most 400 times
# a second and DONE's hold-off is 0.25 us, so a 10 ns period is far shorter than any real interval and bounds
# the event rate with a wide margin. Both clocks share one waveform, which also covers the case of ZP and ZN
# rising together. Each clocks one of the two registers that set MODE2 and one trigger register.
create_clock -name zp -period $period [get_ports zp]
create_clock -name zn -period $period [get_ports zn]
set_clock_uncertainty 0.1 [all_clocks]

# Drivers and loads
# The comparators, the LDO and the one-shot drive the inputs about as hard as a small buffer. MODE2 and
# LINKOFF each drive a level shifter (MODE2 also the one-shot), and START the one-shot, 10 fF each.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load $load [all_outputs]

# Cross reads
# Each trigger register reads the other detector output as a level, which in the circuit settles microseconds
# before the edge. When both rise together, a delay on that input does not remove the race but only moves
# its window, so these two paths are not timed.
set_false_path -from [get_ports zn] -to [get_clocks zp]
set_false_path -from [get_ports zp] -to [get_clocks zn]

# Asynchronous resets
# RDY and DONE clear the registers asynchronously. Their release is timed for recovery and removal against
# both event clocks: in the circuit they change microseconds away from any zero crossing, here they may move
# anywhere from 1 ns to 3 ns after an event. The removal check that matters is the trigger registers' against
# the edge that sets MODE2: that event must not fire a pulse as well.
set resets [get_ports {rdy done}]
foreach clock {zp zn} {
    set_input_delay -clock $clock -max 3.0 -add_delay $resets
    set_input_delay -clock $clock -min 1.0 -add_delay $resets
}

# Outputs
# The level shifters and the one-shot have no clock of their own, so we only require every output to settle
# within half a period of the event.
foreach clock {zp zn} {
    set_output_delay -clock $clock -max [expr {0.5 * $period}] -add_delay [all_outputs]
    set_output_delay -clock $clock -min 0.0 -add_delay [all_outputs]
}

# Not constrained here: the real spacing of events, which is microseconds rather than a period, the assertion
# of either reset (asynchronous, so it needs no timing), glitches on the comparator outputs, and the loop from
# START through the one-shot back to DONE, which lies outside this block.

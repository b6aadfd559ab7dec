# Whole-IP benches: a controller register cleared on the detector's falling edge

**Failed.** After the LDO's feed-forward capacitor went in, the steady-state cycle at tt read 1 1 0 0 1 1 pulses per half period. The detector tripped at 12.50 and 15.15 ms, but no START followed. The same cycle without the capacitor read 1 1 1 1 1 1, and one with a 30 um capacitor instead of 33 um missed a different edge.

**Cause.** The controller's enable_p register, set by ZN's rising edge at 10.05 ms, was found cleared at the end of the next reset window (10.221 to 10.231 ms), with its reset input keep_p high throughout. In that window the stepper took 10 ns steps while the detector's level node fell at about 1 mV/ns and ZN fell in about 7 ns, which clocks the register. The same window replayed from the same start state with 2 ns steps kept the register set, so the 10 ns steps decided it. The capacitor changed nothing in the controller. It moved the trajectory, and so where the steps fell on that edge. Note that a clock edge of several nanoseconds is the hazard that the controller's own bench met first (ctrl-slow-clock-edges). The replay at 2 ns shows no race, but a step shorter than 2 ns was not tried.

**Fix.** The decision table watches each level node from 1.05 V down and takes its fall in 2 ns steps for 2 us, in every phase in which the fall can come. 

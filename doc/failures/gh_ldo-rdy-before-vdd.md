# LDO: RDY rose before VDD was good

## What failed

With VS brought up from zero in 100 us, RDY followed VDD up from about 0.2 ms, so the controller and the level shifters ran from a VDD of 0.33 to 1.1 V. The Rdy comparator looked at VS alone, and the RDY buffer is powered from VDD, so RDY was high whenever VS was past its threshold and VDD was anywhere above a threshold voltage.

## Cause

Nothing in the decision knew whether VDD was in regulation. On a slow cold start VDD tracks VS in dropout and the fault stays hidden, but a fast VS edge (a charged storage plugged in, or a quick recovery) shows it.

## Fix

The feedback divider is split 190 and 10 units above FB, so the extra tap FBH sits at 0.525 VDD. A second comparator, a copy of the Rdy comparator, compares FBH with VREF, so VDD is in its window above 1.143 V. Its result Z is formed in the VS domain like Y, pulled up by a 5 nA mirror and pulled down by the start-up kick, the supply check and the window comparator, and Y now also waits for Z. Z and Y each carry 1 pF, so a decision slews at about 5 mV/us. The LDO gives three outputs: RDY (VDD level), RDYVS (VS level, for the detector enable) and HOLD (VS level, high while VDD is not good, for the level shifters).

`benches/rdy_ramp.sp` ramps VS to 2.5 V in 100 us. RDY rose with VDD at 1.260, 1.270 and 1.246 V at tt, slow and fast (run by `tclsh tcl/sim.tcl rdy_ramp CORNER` on the schematic). VDD above 1.2 V in that run comes from the reference's start-up overshoot, which is fixed in the reference. `benches/rdy.sp` on the 40 V/s triangle gives thresholds of 1.655 and 1.381 V at tt, 40 and 20 mV past the static thresholds because of the 1 pF deglitch.

## Second fix

With the reference that no longer overshoots, the same ramp showed two more holes. While VDD stalled near 0.69 V, the first inverter of the RDY buffer (MR1P, hv, with only 0.69 V of gate drive) could not lift RDYB, so RDY followed VDD up. And both comparators decide against VREF, which at the slow corner takes about 2 ms to settle after a 100 us ramp. The window comparator only knows VDD relative to VREF, so with VREF at half its value it called a VDD of 0.89 V good, and RDYVS rose there.

An NMOS (MRH) now holds RDY low from HOLD, which lives in the VS domain. Z's pull-up was cut from 5 nA to about 1.2 nA (0.6 nA since the LDO's bias was halved for the draw below Rdy), so the window must read good for one to two milliseconds before HOLD falls. The window comparator's pull-down resets Z at once whenever VDD leaves the window, so a short good reading during start-up does not count. Because the pull-up is a mirror of the reference's own current, the delay stretches with the reference's settling at the slow corner. On the same ramp RDY now passes 0.57 V with VDD at 1.189, 1.183 and 1.194 V at tt, slow and fast (with the halved bias and the 1 pF on VX).

The delay is a time, not a check of VREF itself. A reference that settled more slowly than this pull-up charges 1 pF would get through, and no run with mismatch has looked for that yet.

The window comparator's output VX had no capacitance of its own. The whole-IP run below Rdy stopped at its decision at the fast corner (17.7 ms, the probe's first wild iterate put -21 V on the gate of MVPT), so VX now carries 1 pF like CX.

# gh_reference: start-up left the core in its low-current state

**Failed.** On the 10 ms ramp from zero at the fast corner, VREF settled at 0.035 V with IBL at 1.5 nA until VS reached 2.3 V (v_start 2.29 V).

**Cause.** The start-up node SU was cleared by an NMOS copy of the bias mirror. Any current in the mirror, even the 1.5 nA of the core's low state, pulled SU down, so the kick stopped before the junctions conducted. With R4A and R4B across the junctions the core has a stable state where the junctions are off.

**Fix.** SU is now cleared by MSB, whose gate sits on the junction node A, so the kick lasts until A is near VBE. A 1/20 PMOS copy (MSA) pulls SU up while the core sits in the low state. After the fix v_start was 0.96 to 1.29 V over the three corners.

**Later.** This start-up (SU, CSU and the kick on PG) has since been replaced by one that the loop's own current releases, because it overshot. See gh_reference-start-up-overshoot.md.

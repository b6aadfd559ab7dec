# Reference start-up bench: the last crossing read an edge after Rdy

**Failed.** After the LDO gained its settling timer, `ref_start` read the reference's start-up at 2.28, 2.53 and 2.15 V of storage at tt, slow and fast, over the 1.4 V limit, although VREF and the LDO's bias current IBL had settled by 1.27 V at tt on the same ramp.

**Cause.** The bench takes the start-up as the last upward crossing of 90 % of IBL's final value, so that an early overshoot of the start-up kick does not count. At 7.614 ms (2.28 V at tt) a fast edge in the LDO pulls IBL from 7.06 nA down through zero and back within a few nanoseconds, and the last crossing was that edge's recovery, not the start-up.

**Fix.** The crossing is searched only up to 5.3 ms, where the 10 ms ramp reaches the Rdy level. Hand runs on the schematic read 1.1406, 1.2810 and 0.9457 V at tt, slow and fast, and the VREF peaks of 0.6025 to 0.6035 V are unchanged.

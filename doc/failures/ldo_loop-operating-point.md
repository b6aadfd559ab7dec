# LDO loop deck: no operating point at slow transistors with low-resistance passives

## What failed

At the crossing of ss transistors at 0 C with best-case resistors and capacitors (`ss_bcs` in `make crossed`), at VS = 1.4 V with no load, the loop-gain deck found no operating point. Gmin and source stepping both failed, every node came back as NaN, and the deck went on to the AC sweep and reported that the loop gain never crosses 0 dB. The transient LDO bench at the same crossing regulates (VDD 1.2037 V), so the LDO itself was fine.

## Cause

The deck starts Newton from node sets, and the pass gate's was VS - 0.5 V. With slow transistors at 0 C and 1.4 V of storage the pass device needs about 0.7 V more gate drive than that, and Newton from the guess did not converge. The check that should have stopped the deck compared VREF with 0.5 V, which a NaN never fails.

## Fix

The pass gate's node set is now VS - 0.7 V, which converges at the three sign-off corners and the six crossings. The deck first checks that VDD is a positive number and stops with "no operating point" when it is not. The phase margins at tt, slow and fast are unchanged (worst 58.55 degrees, slow, 3.0 V, 10 uA).

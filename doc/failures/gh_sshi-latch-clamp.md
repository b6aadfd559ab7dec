# SSHI switch: the floating latch never set at the slow corner

## What failed

The floating latch was set and reset through hv PMOS clamps whose gates sat on the common source, meant to keep the pulled node above it. At the slow corner no flip happened at any code (eff_pct 97.4, the rest voltage simply held), and at tt with VS = 1.6 V codes 0 and 1 did not switch either.

## Cause

The clamp stops conducting once the pulled node is a PMOS threshold above the common source, about 0.9 V at ss and 0 C. The latch trip point was higher than that with the bootstrap at 2.1 V, so the latch never flipped.

## Fix

The clamps were removed. The latch NMOS now holds the pulled side at the common source while the stack keeps sinking, and the current of the stack (a few microamperes for the length of the pulse) comes from the common source, a low-impedance node. The cascode (gate on VS) stays, so the switched device never sees the bootstrap voltage.

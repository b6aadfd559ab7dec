# SSHI switch: transient stalls on a sharp PULSE edge

## What failed

Driven by the pulse generator, whose PULSE edge is well under a nanosecond, the development flip deck stalled with "timestep too small" at the end of the pulse unless the step was limited to 5 ns. The same deck with PULSE from a bench source with 5 ns edges ran to the end.

## Cause

The sharp edge switched both stacks of the floating level shifter and the latch at once, and the integrator could not follow. We did not find the exact device.

## Fix

RP (100 kOhm of rppd) now feeds the PULSE input, which with the gate load gives an edge of about a nanosecond. The tt run at code 4 then passed with a 50 ns step limit. Small wire loads were also added inside the pulse generator and the detector. The trim sweeps were still run with a 5 ns limit.

A development cycle deck (200 Hz transducer at V_OC = 2 V, the detector starting the pulse generator through a standard-cell OR gate) still stalls, at the first pulse end or at the start of bridge conduction about 0.6 ms later depending on the integration settings. Its one completed flip was 81.4% (tt, code 4). This is not resolved.

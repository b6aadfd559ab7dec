# Pulse generator: idle current at the fast corner

## What failed

With the latch and the enable switches drawn as lv devices (L = 0.13 to 0.3 um), the idle current in the bench was 0.71 nA at tt but 19.8 nA at the fast corner, at the 20 nA budget. Lengthening the lv devices made it worse (38 nA).

## Cause

The tails of both amplifiers sit on VREF, so only the enable switch blocks them between pulses, and an lv switch at 70 C leaks through the whole stack. The latch and output gates leaked too.

## Fix

The enable switches (ME1 to ME3) and every gate of the latch and the output buffers are now hv devices, which run fine at VDD for a pulse of microseconds. Idle current is 0.25 nA at tt, 0.05 nA at slow and 2.6 nA at fast.

# Zero-crossing detector: the peak-hold version fired late

## What failed

The first cut compared a follower of the pin with a peak-hold of the pin (a 5 pF hold capacitor with a 120 pA droop, the follower run at two thirds of the droop current). On the 200 Hz waveform with V_OC = 1.2 V and VS = 2.5 V, where the bridge does not conduct, ZP and ZN rose 280 us after the voltage peaks, after a loss of 72 to 79 mV of transducer voltage.

## Cause

A subthreshold follower charging the hold capacitor settles with a time constant of n U_T over the droop rate, 1.6 ms here, so the hold was still rising when the pin turned. A faster droop shortens that but adds to the voltage lost before the trip.

## Fix

The detector now senses the slope of the pin. Each pin drives an 8 pF cap_cmim into a common-gate node biased at 10 nA, and the comparator fires once the pin falls faster than about 100 V/s. In the same run the loss fell to 21 mV, and to 26 mV with V_OC = 2.5 V where the bridge conducts.

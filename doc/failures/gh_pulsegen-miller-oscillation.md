# Pulse generator: the forcing loop oscillated with Miller compensation

## What failed

The first cut compensated the loop that forces VREF across RS1 with a 0.29 pF Miller capacitor from the resistor node to the gate of MPF. In the tt bench the resistor node swung between 0.36 and 0.76 V with a period of about 0.15 us instead of settling at 0.6 V. The pulse widths were not monotonic in the code (8.2 us at code 0, 15.7 us at code 2, 8.8 us at code 5), and code 7 stopped with a timestep error.

## Cause

The resistor node is the output of a second gain stage of about 18 (MPF into 600 kOhm), and the right-half-plane zero of the Miller capacitor sat close to the crossover. The loop rang hard enough to upset the timing comparator.

## Fix

CC1 now goes from the gate of MPF to VDD (2 pF), which makes the gate the dominant pole. The widths became linear in the code, 12.5 us at code 0 and 1.86 us a step at tt. The widths sit about 0.37 us above ideal 10% steps at every code. We take that to be the start-up of the loop after each START, which was not checked separately.

# Pulse generator: reset race at the end of the pulse

## What failed

After the move to hv gates, the tt bench at code 3 stopped with "timestep too small" at the instant the comparator tripped, and flip decks stalled at the end of the pulse.

## Cause

The comparator and the ramp were enabled from the latch output q. The trip pulled q low, which at once disabled the comparator, so the trip ended before the other side of the latch had taken over. The latch was left to resolve from a pulse of a few hundred picoseconds.

## Fix

The enables now come from qb through an inverter (net run), so the comparator is disabled only after qb holds q low. A 1 pF cap_cmim (CVR) on VREF also keeps the tail switching from kicking the reference input. The bench ran every code at every corner after the change.

# SSHI switch: the refresh device emptied the bootstrap capacitor

## What failed

The first cut refreshed the bootstrap node from VS through an hv PMOS whose gate was the switch gate. In the first flip run (tt, VS = 2.5 V, code 4) the transient stopped at the end of the pulse, with the bootstrap node near 5.2 V.

## Cause

After a flip the common source sits at the new high pin (2.6 V), and the off gate follows it. The refresh PMOS then had its source at the bootstrap node (5.2 V) and its gate at 2.6 V, so it turned on and dumped the bootstrap capacitor into VS.

## Fix

The refresh path is now a diode, an hv PMOS with gate, drain and well on the bootstrap node (MR), in series with 10 kOhm of rppd (RR). It conducts only while the bootstrap node is below VS. The resistor limits the surge when an early end drags the common source down, which also cured a stall of the transient there. The capacitor now charges to about VS less a diode plus the depth of the low pin, 2.40 V at VS = 2.5 V (tt).

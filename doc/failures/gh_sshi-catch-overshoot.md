# SSHI switch: LX overshoot after an early end

## What failed

With 100 um catch devices, the shortest code at the fast corner with VS = 3.0 V (pulse 10.5 us, 19 mA left in the inductor) drove LX to 2.0 V above VS, and the open switch device on LX saw 5.3 V.

## Cause

At 19 mA the diode-connected PMOS (MCH) needed a large overdrive, and LX has little capacitance of its own.

## Fix

MCH and MCL are now 400 um wide. In the same run LX peaked 1.16 V above VS and the switch device on LX saw 4.5 V, still over the 3.3 V rating (see the report of device voltages). The flip at tt, code 4, went from 81.46% to 81.41%.

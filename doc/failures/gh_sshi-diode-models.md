# SSHI switch: transient stalls in the catch and isolation diodes

## What failed

Flip runs stopped with "timestep too small" at the end of the pulse, blamed first on the isolbox of an isolated p-well under the floating NMOS (dpwdnw) and then on the dpantenna and dantenna catch diodes. With a 40 x 40 um dantenna the catch path also showed a drop of more than a volt at 10 mA.

## Cause

The antenna diodes are modelled for reverse bias only, with a series resistance of about 100 Ohm and a high-injection knee near 0.5 mA at that size, so they are poor catch diodes. The isolbox reverse-leakage elements stalled the integrator when the switch opened with current flowing.

## Fix

The catch diodes are diode-connected hv devices (MCL, an NMOS from GND to LX, and MCH, a PMOS from LX to VS with its well on VS), and the floating NMOS sit on the substrate with no isolated well. The body effect this adds costs little: the flip at tt, code 4, was 82.2% with the body on the common source (in an isolbox) and 82.1% with it on the substrate. Nets with no other capacitance got small cparasitic wire loads. The development flip deck still needed `method=gear`, `reltol=1e-3`, `vntol=1e-5`, `abstol=1e-10`, `chgtol=1e-15` and a 5 ns step limit. A code that still stalled was rerun with `reltol=1e-4`, and then with `method=trap`.

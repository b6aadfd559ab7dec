# Zero-crossing detector: no margin at rest against mismatch

## What failed

Read from the netlist and the kit's mismatch cards, not simulated. At rest each comparator was held low only by MKP, a W/L 0.25 keeper of about 0.25 nA, while the two mirrors that set its 10 nA currents mismatch by about 1.1 nA one sigma. On a quarter to two fifths of dice ZP would rest high, drop while VP rises and rise again when the bridge clamps VP, which starts a flip at the start of conduction instead of at the current zero.

## Cause

The trip point was the balance of two equal currents, so the intended offset (the keeper) was a fraction of the mismatch of the currents it sat between. The mirrors were 2 by 4 um and 10 by 1 um devices, far too small for nanoampere matching.

## Fix

Each comparator now has an intended offset that is large against its own mismatch. The output node of the PMOS pair carries an extra 2.4 nA sink (MFP, MFN) against a 19 nA tail, so the pair must tip by 9 mV at the sense nodes before the output rises. With the 77 us time constant of the sense nodes this means the edge comes 28 mV past the peak of a 1.2 V, 200 Hz waveform. Every device that sets the balance is large: the pair is 20 by 10 um (0.3 mV sigma each), the mirror loads 10 by 10 um (0.7 mV), and the common-gate devices of the sense nodes 4 by 10 um, with the lv PMOS (2.2 mV um) on the side that sinks.

## Result

A hand-run DC sweep (not committed) of a differential current into the sense nodes, 40 seeds with the kit's mismatch models at tt, put the trip at a differential capacitor current of 1.03 nA with a sigma of 0.17 nA, so one sigma is about a sixth of the offset. Across the same seeds the pairs tipped at 9.2 mV (sigma 1.3 mV) for ZP and 9.1 mV (sigma 1.0 mV) for ZN. In the detector bench (zcd), 20 mismatch samples at tt all rested low and gave exactly one edge per peak, with 28.3 to 39.7 mV lost from the peak at V_OC = 2 V. At V_OC = 1.2 V the loss was 28.0, 28.1 and 29.6 mV at tt, slow and fast.

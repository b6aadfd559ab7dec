# Zero-crossing detector: edges from common-mode motion

## What failed

In the whole-IP steady-state deck (mode 2, VS held at 2.5 V, V_OC = 2 V) ZP and ZN rose together about every 90 us while VP - VN stayed under 0.25 V. Each edge started a flip, so the inductor rang and C_P was left charged off centre.

## Cause

Each comparator watched the slope of its own pin. An 8 pF cap_cmim from VP fed a common-gate node, and ZP rose once VP stopped rising, whatever VN did. In mode 2 the common mode of the transducer floats, and when it drifted both pins turned together, so both comparators fired.

## Fix

The detector now compares the slopes of the two pins. Each pin still drives an 8 pF cap_cmim, now into a sense node held by a pair of common-gate devices (MUP pulls up, MDP pulls down), so the node voltage follows the capacitor current in either direction through about 10 MOhm. A PMOS pair compares sense_p with sense_n for ZP, and a second pair with the inputs swapped gives ZN. A common move of both pins moves both sense nodes equally and the pairs reject it. Because the push-pull node compresses large currents, a fast common move shifts both inputs by some tens of millivolts instead of cutting one side off.

## Result

The detector bench (zcd) drives the pins through 40 nF with a bridge-like clamp. It moves both pins by 1 V in 200 us, back again, and then drifts them at 10 V/s with VP - VN held. No edge came out at tt, slow or fast, and none in 20 mismatch samples at tt. On the 200 Hz waveform each output gave exactly one edge per peak (5 of 5).

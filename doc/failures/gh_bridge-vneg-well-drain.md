# Bridge: VNEG pump drained the storage at hand-over

## What failed

In the first mode-2 check (tt, V_OC = 1.2 V, 0.3 uA drawn), the storage fell from 1.63 V to 1.0 V within about 40 ms of LINKOFF rising, well below the 1.4 V falling threshold of Rdy. VNEG stopped at about +0.85 V instead of following VS.

## Cause

The VNEG micro-pump had its two p+ diodes in n-wells tied to GND, and its clamp diode ran from the pump node to GND. That is fine in mode 1, where VNEG and the pump node stay at or below GND. Once LINKOFF_B pulled VNEG up to VS, the p+ of VNEG was forward biased into a grounded well, and the pump node was clamped both to GND and to a diode below VS at the same time. The clear device then fed a steady current from VS to GND.

## Fix

The wells of both pump diodes, the well of the VNEG clamp chain and the pump clamp now go to a local node (wl) instead of GND. An NMOS on VBOOT holds wl at GND in mode 1, and a PMOS on LINKOFF_B lifts it to VS in mode 2, so the wells stay at or above VNEG and the pump node is held within a diode of VS. We first tied them to LINKOFF itself, which passed the same check, but that sends the pump clamp current into the level shifter output while the IP is unpowered and could lift LINKOFF. In the final check the storage no longer drops at hand-over. Over the 20 ms after LINKOFF it went from 1.594 V to no less than 1.604 V at tt, from 1.588 V to no less than 1.605 V at slow and from 1.608 V to no less than 1.620 V at fast. VNEG sat within 1 mV of VS.

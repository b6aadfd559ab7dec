# Bridge: K_C leaked with its gate on VNEG in mode 2

## What failed

The first cut drove the K_C gates straight from VNEG, which LINKOFF_B clears to VS in mode 2. In the mode-2 check at V_OC = 3 V the common source of the pair rose up to 0.43 V above VS (slow), and K_C carried peaks of 187 nA between the pins at the fast corner.

## Cause

The common source follows the higher pin less a junction drop, so it rises above VS. With its gate fixed at VS, the pair then had up to 0.4 V of gate drive.

## Fix

The K_C gate is now its own node, fed from VNEG through a 5 MOhm rhigh resistor (RKC). In mode 2 a small PMOS (MKCG) on LINKOFF_B ties the gate to the common source. In mode 1 that PMOS stays off, because D4 keeps y within a diode of VS and LINKOFF_B follows VS. In the same check the gate stayed within 7 mV of the common source. The peak K_C current fell to 42 nA (fast) and 19 nA (slow). That current comes from the pins and goes to VS through RKC and the VNEG clear device, so the storage does not lose it. Mode-1 start-up was unchanged (t_rdy_s 0.257 s at tt).

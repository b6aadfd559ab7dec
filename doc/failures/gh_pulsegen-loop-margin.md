# gh_pulsegen: forcing loop with 13 degrees of phase margin

**Failed.** The loop that forces VREF across RS1 (pair M1A/M1B into pg, CC1 of 2 pF from pg to VDD, MPF into 600 kOhm) had no stability check. We broke it at the pair gate of a copy of the first-cut netlist (1 GH in series, 1 F to the AC source) and found 12.5, 13.5 and 13.7 degrees at tt, slow and fast, crossing near 9.5 MHz. The transient showed it too: at tt, rs overshot to 0.80 V after each START and rang before settling at 0.61 V.

**Cause.** MPF into RS1 is a second gain stage of about 18 whose output pole (600 kOhm with about 60 fF at rs) sits at 3 to 5 MHz, below the crossover that CC1 sets.

**Fix.** A 10 kOhm rppd (RZ) in series with CC1 puts a zero near the rs pole, and CC1 grows to 3.4 pF so that the pole of RZ with the gate capacitance at pg stays above the crossover. On the ideal break we tried these first:

| RZ | CC1 | phase margin, tt / slow / fast |
|---|---|---|
| 20k | 2 pF | 42 / 46 / 43 degrees, crossing moved up to 20 MHz |
| 10k | 2 pF | 52 / 54 / 51 degrees |
| 10k | 3.4 pF (48 um square) | 64 / 66 / 64 degrees |

The pair gate now hangs on rs through a 1.9 kOhm rppd (RF), which gives the loop a break point inside the cell. `benches/pulsegen_loop.sp` breaks it there by two AC injections (a current into the gate node and a current pair across RF, which is a voltage in series with it) and combines them as in Middlebrook's double injection, so the loading of the gate is accounted for. At a running pulse with the timing node held at 0.3 V it gives:

| corner | pm_deg | crossing | DC loop gain |
|---|---|---|---|
| tt | 64.2 | 10.3 MHz | 50.6 dB |
| slow | 66.3 | 9.7 MHz | 51.7 dB |
| fast | 62.7 | 9.7 MHz | 48.2 dB |

After a START, rs now peaks at 0.617 V at tt. The ideal break on the same netlist agrees within 1.6 degrees. It reads the crossing about 13 % higher, because it leaves the pair gate unloaded.

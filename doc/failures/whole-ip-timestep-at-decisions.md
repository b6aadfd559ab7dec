# Whole-IP transients stop at the first decision after a long step

**Failed.** Every whole-IP deck at tt stops with "timestep too small" and names a junction (`xip.xreference.xq1`, `xip.xldo.xqj`) or node `vn`. After the detector fix in `gh_zcd-edges-before-rdy.md` the cold start stops at 247 ms, at VS = 1.612 V, which is the Rdy threshold. `flip_cycle` stops at 63.4 us and `quiescent` at 63.0 us, both on the VS ramp from zero.

**What we found.** The named element is not the cause. On the fast VS ramp of the flip deck the stop came at exactly 61.24 us with the pnp junctions in place and with all of them replaced by diode-connected PMOS (a test netlist only). In the second case the message named node `vn`. The stop always follows a run of long steps (9 to 20 us) and comes when a regenerative decision begins. Examples are the reference's start-up kick, the supply check's comparator at the Rdy threshold, the controller's flip-flops at a VDD of a few millivolts, and the detector's edges into an unpowered VDD chain. Each block alone on the same ramps runs, and so do the reference and LDO with the bridge and the level shifters. Adding the controller or the pulse generator makes the run stop. In that reduced deck the stop went away when the controller's VDD pin was tied to ground or when `mode2` and `linkoff` had 1 MOhm to ground.

These did not remove the stop (flip deck, and the cold start where marked):

- reltol, abstol, vntol and `itl4=100` (cold start, with the detector fix)
- Sparse instead of KLU, `pivtol=1e-30 pivrel=1e-6`, `gmin=1e-15`, `newtrunc`
- `rshunt=1e10`. `rshunt=1e8` ran, but the cold start then reached only 0.39 V in 100 ms.
- 1 MOhm from every transducer node to ground, 1 nF from VP and VN to ground, off-chip capacitors cut by 100
- ideal resistors in place of every rhigh and rppd
- a 5 us maximum step (cold start before the detector fix, stopped at 64 ms)
- a 3 ms VS ramp in the flip deck (stops at 1.08 ms, during the reference's kick)

At the Rdy threshold the cold start (with the detector fix) behaved as follows. Without the pulse generator the supply check made its decision and RDY reached 1.20 V, and the run stopped 0.24 ms later. Without the SSHI switch the run went on to 292 ms, but VS stayed at 1.613 V, just under the threshold, so no decision was made. Small changes moved the stop to 10.29 ms, where VS is 0.24 V. The changes were 20 fF on the supply check's Y node, VREF fed to the pulse generator through 1 MOhm, and the pulse generator's 1 pF VREF capacitor left out.

A 1 us maximum step ran one reduced flip deck through, but the full flip deck at 1 us still stopped at 185 us, and the cold start at 1 us needed 400 s for 62 ms. The DC operating point does not converge either. ngspice falls back to a transient operating point that leaves VREF at 2.23 V and 24 mA into the storage capacitor, so the decks have to start from zero with `uic`.

**Tried and not kept.** We tried making the LDO hold PGATE at VS while the supply check is low (PMOS, gate on Y). On its own it moved the cold-start stop from 60 ms to 95 ms, where the detector's edges hit the unpowered VDD chain. Together with the detector enable it stopped at 10 ms. A VDD discharge switch on YB in addition did not help the flip deck.

**Open.** Which device fails to converge is still unknown. Our reading, not checked in the ngspice source, is that a non-converging OSDI device (every MOS and resistor here) never gets its name into the message, so the message shows whichever junction or node failed last. An ngspice build with per-iteration convergence output would settle it. That build is not on this machine.

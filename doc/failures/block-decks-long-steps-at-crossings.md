# Detector and Rdy-ramp decks: decisions in long steps at crossed corners and in mismatch samples

**Failed.** The crossed-corner run of commit f9c8d03 (`make crossed`, schematic) stopped the detector bench with "timestep too small" (node vs) at four of the six crossings: 16.83 ms at ss_cold_3v0, 13.69 ms at ff_hot_1v4, 16.76 ms at ss_bcs, and at fs. The Rdy-ramp bench stopped at fs at 1.335 ms, 1.3 us before the storage-domain Rdy rose. ngspice named the reference's PNP there, but that is only the last element to fail its test, not the decision that diverged. In the sign-off runs the detector bench had already stopped in mismatch samples 8 and 12 at tt, at 29.44 and 30.80 ms, and the Rdy-ramp bench had stopped at tt with the planted LDO fault in.

**Cause.** Each stop lies between the deck's windows of short steps, where the detector takes steps of up to 20 us and the Rdy ramp steps of 2 us. The detector side that arms as its clamp current rises, and the Rdy comparator, decide inside one such step, and ngspice 45 cannot recover from the diverged iterate. Where that happens moves with the corner and the sample, so no fixed set of windows covers it. A 5 us ceiling for the detector moved the stop of sample 8 and stopped sample 1 instead.

**Fix.** Both decks now run through `tcl/block.tcl`, as the LDO and reference decks do. A run that stops is taken again with every breakpoint gap and the transient's largest step divided by 5, then by 20. With that, `signoff sim` of the detector at tt gave every row met in all 20 mismatch samples (0 to 2 reruns per sample, 4 minutes of wall time). The detector at ss_cold_3v0 went through on its first rerun (99 s of CPU). The Rdy ramp at fs went through on its second rerun with VDD at 1.197 V when RDY rose. With the planted LDO fault in, the same bench now gives 0.570 V at tt, slow and fast, against 1.197 V without it, so the fault is caught instead of stopping the run.

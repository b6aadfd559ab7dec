# gh_ldo: RDY rose at VS below 1.2 V

**Failed.** On the ramp from zero RDY went high at VS = 0.98 V (tt), 1.19 V (slow) and 0.82 V (fast), with VDD at about 0.9 V.

**Cause.** Below about 1.15 V (tt) and 1.3 V (slow) the reference core has no headroom and runs in a partial state. Current flows, so the LDO and the comparator are biased, but VREF is only 0.24 to 0.49 V. The comparator sees the tap (3/8 of VS) above VREF and calls it ready.

**Tried.** Stacking an NMOS on the bias mirror input of the reference, so that IBL would need more headroom than the core, did not cut the partial current and moved v_start at slow to 1.44 V. Gating the kick behind a junction delayed start-up to 1.52 V at slow and let the VREF overshoot of the kick charge VDD to 1.54 V (28% error), which the LDO cannot pull back down.

**Fix.** A supply check in the LDO (MV against the junction DJ, then MOKN and MOKP) holds Y low until VS clears a junction drop plus a PMOS VSG. That tracks the corner in the same way as the reference core headroom. MV at 0.5/40 um cleared every corner. On the ramp, RDY now stays below 23 mV until it rises at 1.59 to 1.61 V. The check is tight at the slow corner, where the window between the end of the partial state (1.26 V) and the falling threshold (1.4 V) is narrow.

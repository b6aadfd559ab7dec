# gh_reference: VREF moved with VS

**Failed.** VREF rose 2.2% (0.600 to 0.613 V at tt) as VS went from 1.4 to 3.0 V, which would take almost half of the 5% VDD budget.

**Cause.** Mostly drain-induced barrier lowering in MN2, whose drain follows VS while MN1's does not. Making the PMOS mirror longer (L 8 to 16 um) changed nothing.

**Fix.** MN1 and MN2 went from L = 4 um to 12 um (W = 80 um, ten fingers of 8). The rise is now 0.9%. A pair of 160/20 um brought it to 0.7% but added about 8 pF on NG, and the kick then relaxed on and off up to VS = 1.65 V (tt) and 2.1 V (slow), so we kept 80/12 um.

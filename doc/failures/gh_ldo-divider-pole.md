# gh_ldo: the feedback divider's pole inside the loop

**Failed.** With the loop opened between the divider tap FB and the gate of XMNF, the LDO had 35.8 degrees of phase margin at slow, VS = 3.0 V and 10 uA, and 44.7 degrees at tt (ldo_loop, schematic, `signoff sim` at each corner). The loop bench had reported 58.6 degrees there, because it drove FB through 1 F from its test source and took the loop as -beta V(VDD)/V(FB) with beta at DC.

**Cause.** The divider carries about 20 nA through tens of megohms of rhigh, so its own capacitance and the gate of XMNF put a pole near 7 kHz at FB. At the 3.1 kHz crossover that pole already lags by about 24 degrees. The old break tied FB to the source, so the pole was never inside the loop that the bench measured. Driving VREF instead and taking V(FB)/(V(VREF) - V(FB)) gave 22 degrees, which is also wrong, because VREF is a high-impedance node that follows the pair's tail through XMNR's gate capacitance.

**Fix.** The bench now opens the loop at XMNF's gate inside a copy of the LDO (run::open_copy, added by run::compose, with the deck run through tcl/block.tcl), so the divider and the gate's load stay in the loop. In the LDO, CFF (cap_cmim, 33 x 33 um, 1.6 pF) sits across the upper divider leg. That is about the capacitance that FB sees to ground, so the divider stays flat through the crossover. A sweep of its side at slow, 3.0 V and 10 uA gave 53.6 degrees at 20 um, 62.0 at 30 um, 62.4 at 33 um, 60.8 at 40 um and 52.3 at 70 um. Above about 35 um the divider gains more than it leads and the crossover moves up into the gate pole. The worst margin is now 62.4 degrees (slow, 3.0 V, 10 uA, crossing at 3.8 kHz).

**Side effect.** CFF moved the moments at which the Rdy and HOLD decisions fall in the block decks' 4 us steps. The ldo deck then stopped at 11.62 ms at fast with 1.4 V of storage, and the reference start-up deck at 1.532 ms at tt. A hand run of that deck's fast-ramp copy alone shows HOLD falling at 1.534 ms, so the stop is the HOLD Schmitt trigger deciding inside one step of about 3 us. The model's quiescent block deck then stopped at tt (9.86 ms) instead of running, and its Rdy threshold deck at tt on the falling decision (39.3 ms, in 2 us steps). A square of 30 or 36 um instead of 33 um ran that ldo case through, so the stops come from where the steps fall, not from the loop. A block deck that stops early is now run again with every breakpoint gap (its .param values named *_gap) divided by 5, then by 20 (run::ngspice_dense): under sign-off through tcl/block.tcl for the ldo and ref_start benches, and in the model's block runs and `make sim`. The Rdy threshold deck now takes its short steps from a breakpoint train as well. With the reruns the model's quiescent deck runs at slow and fast too, where it had stopped since the detector's new paths.

# ctrl: long time steps across a pulse end

**Failed.** With the controller and the pulse generator in one deck, only 3 of 12 runs of `benches/ctrl.sp` (tt, slow and fast, each with a maximum step of 50 ns, 100 ns, 200 ns and none) gave the right sequence. Five stopped with "timestep too small" at a pulse end (node `vref` named, NaN in the solution). Four finished with a wrong sequence. In one of them (tt, 200 ns) a trigger flip-flop came out set when DONE rose although ZP was low, so a second pulse followed the first for one edge. In the other three the START that arrived during the recovery got no pulse. The pulse generator's own deck stopped the same way in 2 of its 24 runs (every code at three corners) with the automatic step, and in 1 of 24 with a 200 ns step.

**Cause.** At a pulse end the comparator rises slowly, and ngspice has grown its step to several nanoseconds by the time the trip chain (inverter, reset NAND, latch, DONE, the flip-flops' reset) switches. The whole chain then flips inside one step, and ngspice accepts it. A minimal NOR latch set by a slow ramp shows this alone: it flipped inside a 41 ns step that was not rejected, with or without 2 fF on its nodes and with `chgtol=1e-17`. Inside such a step Newton either leaves the range of the PSP model and returns NaN, or settles a bistable node on the wrong side. A slower trip edge (60 fF and a long NMOS on `o3b`) did not change the failure rate, so we did not keep it.

**Fix.** In the benches, not the circuit. Each deck places breakpoints every 2 ns (a bench pulse source into 1 MOhm) after each source edge that starts a decision and over the corner spread of each pulse end, and checks that every pulse ended inside its window. With a 2 ns maximum step the first 108 us of the controller deck had already run clean at all three corners. The windowed decks run every code at every corner (pulse generator) and all three corners (controller) without a stop. Whole-IP decks meet the same decision at every pulse end.

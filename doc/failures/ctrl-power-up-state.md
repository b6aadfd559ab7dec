# ctrl: MODE2 could wake set and stay set

**Failed.** Read from the netlist. The MODE2 flip-flop had no reset while Rdy was low. Its only clear was `rdy | ~done`, so a one-shot that woke with its latch set (DONE low) also blocked that clear, and a MODE2 that woke set opened the mode-1 links. The pump then stalls below the Rdy threshold.

**Fix.** Every flip-flop of the controller is held reset while RDY is low: MODE2 directly, and the two triggers through `rdy & mode2 & done`. MODE2 is now cleared by RDY alone and no longer waits for DONE. The pulse generator is reset by the same RDY, so a running pulse ends within 10 ns of RDY falling whatever MODE2 does, and waiting for DONE would only tie the clear to the one-shot's state again. PULSE is gated by MODE2 inside the pulse generator, so the switch driver sees the pulse end at the same moment in either case. LINKOFF is still `rdy | mode2`, so it falls after MODE2.

`benches/ctrl.sp` runs the controller on its standard cells with the pulse generator. It starts with all three flip-flops and the one-shot's latch forced set and RDY low. MODE2, START and PULSE fall at once and stay low until RDY. When RDY falls during a pulse, MODE2 falls 0.8 to 1.1 ns later and PULSE 1.4 to 2.5 ns later, gated off by MODE2 before the one-shot's own reset arrives. LINKOFF falls about 0.2 ns after MODE2.

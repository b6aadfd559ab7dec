# gh_pulsegen: no defined state at power-up

**Failed.** Read from the netlist, not seen in a run. The q/qb latch of the first cut had no reset, so it could wake set during the cold start. PULSE would then close the SSHI switch across the transducer while K_G grounds VN, and DONE would sit low, which blocked the controller's only clear of MODE2. The tt cold start happened to wake with q low.

**Fix.** The one-shot has an RDY input. RDY low forces the reset of the latch (a NAND of RDY and the comparator's trip), and the latch's qn then empties the timing node, so the ramp is cleared too. PULSE is the latch output gated by a new MODE2 input (PULSE = q AND MODE2), so nothing reaches the switch driver in mode 1 or while MODE2 is being cleared. DONE stays the inverse of PULSE.

`benches/pulsegen.sp` starts with the latch forced set, the timing node at 0.6 V and RDY low. At every code and corner q is below 1 nV by the time RDY rises and PULSE stays below 4 uV from 0.1 us on. The first pulse starts 5 to 11 ns after RDY rises, from the START level that was already there. RDY falling in the middle of a pulse ends it 4 to 9 ns later and leaves vc below 2 uV after 0.5 us. With MODE2 low a START runs the ramp, but PULSE stays low and DONE high.

# gh_zcd: draw while held off

**Failed.** Below Rdy the detector is held off by RDYVS, but its bias mirrors kept running from the IBZ sink of the reference. It drew 69 nA from VS at tt, and with the reference and LDO the IP was over the 0.3 uA that the cold-start budget gives it below Rdy at the fast corner.

**Cause.** The enable only parked the comparator outputs. The diode MB0 and the six mirrors on its gate (both tails, the replica bias, the sink bias and the two idle pull-ups) stayed on.

**Fix.** The mirror gate line is a net of its own (ibias_mirror). MBS, an NMOS switch gated by EN, joins it to the IBIAS pin, MBH pulls it to VS while EN is low, and MBL holds the IBIAS pin at ground, so the reference's sink carries no current and no node is left floating. The detector bench now also reads the draw while held off (i_off_na), against 68.9 nA enabled. The edges, trip loss and rest figures are unchanged (5 of 5 edges each way, 30.1 mV).

A first version without MBL left the IBIAS pin floating. The whole-IP run below Rdy then stopped in the reference's start-up at tt, so the pin is now driven in both states.

With the bias off, the pair's tails, the sense nodes and the up-bias line were left to float, and the sense nodes follow VP through their 8 pF coupling capacitors. The whole-IP cold start then stopped at 19.4 ms in the detector (the probe's first wild iterate put 194 V on the gate of MKP). Five NMOS switches on en_b (MTPO, MTNO, MSPO, MSNO, MUBO) now park those nodes at ground while the detector is held off. On the detector bench at tt the edges and trip loss are as before (5 and 5, 30.2 mV) and the held-off draw is 0.6 pA.

In the first CI run with the parking switches, two of the 20 mismatch samples of the detector bench (seeds 4 and 13) stopped with "timestep too small" at an output edge (33.4 ms in sample 4; the probe put -175 V on the gate of MIDPN, the last ZP inverter). The idle nodes, which a nanoampere mirror pulls up, crossed the output inverter's threshold inside one 1 us step. Each idle node now carries 0.2 pF, so an edge takes a few steps. The detector bench then runs all 20 samples and the three corners, every row is met, and the worst trip loss is 33.0 mV at fast (31.8 mV before).

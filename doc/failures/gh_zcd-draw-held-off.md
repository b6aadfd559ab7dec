# gh_zcd: draw while held off

**Failed.** Below Rdy the detector is held off by RDYVS, but its bias mirrors kept running from the IBZ sink of the reference. It drew 69 nA from VS at tt, and with the reference and LDO the IP was over the 0.3 uA that the cold-start budget gives it below Rdy at the fast corner.

**Cause.** The enable only parked the comparator outputs. The diode MB0 and the six mirrors on its gate (both tails, the replica bias, the sink bias and the two idle pull-ups) stayed on.

**Fix.** The mirror gate line is a net of its own (ibias_mirror). MBS, an NMOS switch gated by EN, joins it to the IBIAS pin, MBH pulls it to VS while EN is low, and MBL holds the IBIAS pin at ground, so the reference's sink carries no current and no node is left floating. The detector bench now also reads the draw while held off (i_off_na): 4.9 nA at tt with the transducer still vibrating, against 68.9 nA enabled. The edges, trip loss and rest figures are unchanged (5 of 5 edges each way, 30.1 mV).

A first version without MBL left the IBIAS pin floating. The whole-IP run below Rdy then stopped in the reference's start-up at tt, so the pin is now driven in both states.

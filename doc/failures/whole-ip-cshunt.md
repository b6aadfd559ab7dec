# A shunt capacitance on every node is no way round the whole-IP stops

With the benches on node 0 and the detector held off until Rdy, the whole-IP decks still stop with "timestep too small" (see `whole-ip-timestep-at-decisions.md`). We tried ngspice's `cshunt` option, which puts a capacitor from every node to ground, and did not keep it.

- In the steady-state harvest deck (VS held at 2.5 V, V_OC = 2 V, tt) the stop moved out as the shunt grew: 0.1 pF stopped at 0.5 ms, 0.3 pF at 0.6 ms, 0.5 pF at 1.9 ms, and 1 pF ran the whole 30 ms and showed 15 uW into VS. A check of the quiescent deck with the same 1 pF showed why: VREF stayed at 0.4 mV and VDD at 4 uV. The 1 pF swamps the 150 fF start-up kick of the reference, so nothing but the bridge ran, and the 15 uW came from the mode-1 multiplier, not from SSHI.
- In the cold start 1 pF stalled the multiplier at VS = 0.61 V, because it loads the few-picofarad micro-pumps. With 0.2 pF RDY rose falsely at VS = 1.08 V. With 0.1 pF RDY rose at 0.247 s with VS = 1.62 V, the right threshold, and the run stopped 0.5 ms later.

None of these figures stands for the design, and no deck uses the option.

# gh_sshi: switch powers up on while VDD is absent

**Failed.** The steady-state deck brings VS up to 2.5 V in 100 us with the transducer still discharged. Watched under the Newton probe's clamp on the extracted core, the floating latch of the switch driver decided at about 107 us with a near the common source, so the driver put bst on the gate and the switch closed. It stayed closed until VDD came up and PULSE's inverse reached the reset side. Without the clamp, stock ngspice stopped at that decision (105 us, x111 of the driver).

**Cause.** The latch's reset side was driven by pulse_b, an inverter of PULSE powered from VDD. While VDD is absent nothing holds the switch off, and the power-up capacitors CA and CAB only set the latch when cs stays near ground, which a fast VS ramp does not allow (the 60 pF bootstrap capacitor drags cs up with bst).

**Fix.** pulse_b is now pulled up from VS by MPBU (1/4 um, about 1 uA at 1.4 V and 5 uA at 3.0 V), and the existing NMOS pulls it down while PULSE is high. So the reset side holds the switch off from the moment VS appears, whatever VDD does. The pull-up draws only during a pulse. The VDD pin of the block had no other use and is gone. The switch is redrawn (DRC clean, LVS matched). The on resistance is unchanged (3.758 Ohm at tt, 3.756 Ohm at slow), and a one-flip run at tt, code 4, on the extracted core gives 77.2 %.

With the clamp and a 0.2 us step, the same ramp now keeps the switch off. With a 20 us step, stock ngspice still stops at the reset of the floating latch (56 us). That stop is a Newton divergence in a step far longer than the floating stage's time constant, not a wrong state of the circuit.

**Below a threshold.** The pull-up only works once VS is past a PMOS threshold. In the cold start the floating latch flipped on at 19.4 ms with VS at 0.36 V and its own supply (bst - cs) near 0.4 V, and stock ngspice stopped there (the clamped look showed the gate at 0.47 V over cs from then on, and VS no longer rising). RPA (bst to a) and RPB (ab to cs), 10 MOhm of rhigh each, now hold the latch off at any supply. During a pulse they draw about 0.5 uA together from the bootstrap capacitor, which the latch overrides easily. With them the cold start at tt runs on to 0.2389 s, where it stops at the Rdy fan-out as before. The switch is redrawn with both chains (DRC clean, LVS matched) and its on resistance is 3.823 Ohm at tt.

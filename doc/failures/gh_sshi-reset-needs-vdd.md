# gh_sshi: switch powers up on while VDD is absent

**Failed.** The steady-state deck brings VS up to 2.5 V in 100 us with the transducer still discharged. Watched under the Newton probe's clamp on the extracted core, the floating latch of the switch driver decided at about 107 us with a near the common source, so the driver put bst on the gate and the switch closed. It stayed closed until VDD came up and PULSE's inverse reached the reset side. Without the clamp, stock ngspice stopped at that decision (105 us, x111 of the driver).

**Cause.** The latch's reset side was driven by pulse_b, an inverter of PULSE powered from VDD. While VDD is absent nothing holds the switch off, and the power-up capacitors CA and CAB only set the latch when cs stays near ground, which a fast VS ramp does not allow (the 60 pF bootstrap capacitor drags cs up with bst).

**Fix.** MNBH, an NMOS beside the reset switch MNB1, pulls the reset stack down from HOLD, the LDO's VS-level signal that stays high until VDD is good. So the switch is held off from the moment VS can drive a gate until VDD takes over, and pulse_b stays a VDD-level inverter of PULSE. The block has a HOLD pin for it.

A first fix pulled pulse_b up from VS instead and dropped the VDD inverter. With a VS-level gate the reset stack sank about a milliampere, and at the end of each flip it dragged the whole floating domain (cs and, through the bootstrap capacitor, bst) down by 2 V. The one-flip run at fast stopped there, and the switch bench stopped at the end of PULSE at VS = 3.0 V, so that fix was replaced. With MNBH the switch is redrawn (DRC clean, LVS matched), its on resistance is 3.823 Ohm at tt and 3.401 Ohm at fast with VS = 3.0 V, and one flip at code 4 on the extracted core gives 76.9 % at tt (with the trim search's rerun at reltol=1e-4) and 75.2 % at fast.

**Below a threshold.** The pull-up only works once VS is past a PMOS threshold. In the cold start the floating latch flipped on at 19.4 ms with VS at 0.36 V and its own supply (bst - cs) near 0.4 V, and stock ngspice stopped there (the clamped look showed the gate at 0.47 V over cs from then on, and VS no longer rising). RPA (bst to a) and RPB (ab to cs), 10 MOhm of rhigh each, now hold the latch off at any supply. During a pulse they draw about 0.5 uA together from the bootstrap capacitor, which the latch overrides easily. With them the cold start at tt runs on to 0.2389 s, where it stops at the Rdy fan-out as before. The switch is redrawn with both chains (DRC clean, LVS matched) and its on resistance is 3.823 Ohm at tt.

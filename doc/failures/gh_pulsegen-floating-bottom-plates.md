# gh_pulsegen: unused timing capacitors floated below ground

**Failed.** The same pulse at tt and code 0 measured 12.37 us in the pulse generator's bench and 12.67 us in the controller's bench. The difference was the history of the bottom plates of the unused capacitors (CT1 to CT3 with their code switch off). Each time vc was emptied, those plates were pulled below ground, to between -0.06 and -0.22 V depending on what came before, and the drain junction of the open switch let them creep back during the next ramp. That charge went into vc, so the width depended on the earlier pulses by about 2 %.

**Fix.** An hv NMOS per bit (MB0 to MB2, gate on the inverted code bit) ties an unused bottom plate to vc, so the unused capacitor holds no charge and its plate follows the ramp. The two benches then agreed (12.70 us at tt, code 0), and the width no longer changed with the maximum time step (12.702 us with the automatic step and with 2 ns).

**Code span.** With the plates fixed, the eight codes spanned 12.70 to 25.73 us at tt, which is -36 % to +29 % around 19.9 us, because the step was 1.86 us instead of 1.99 us. CT0 grew from 37.1 to 37.45 um and CT1 to CT3 by 3.4 % in side, and the codes now span 12.93 to 26.87 us (-35.0 % to +35.0 %) in steps of 1.98 to 2.00 us. The controller's deck gives the same 12.93 us at code 0.

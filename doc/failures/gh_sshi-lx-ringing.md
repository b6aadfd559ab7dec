# gh_sshi: LX ringing after a pulse that ends with current in the inductor

**Failed.** In the whole-IP cycle at tt (schematic, VS held at 2.5 V, V_OC = 2 V, code 4) the first flip took VP - VN from +3.13 V to -2.55 V, and the inductor current crossed zero 19.9 us after the pulse began. The pulse lasted 20.9 us, so it ended with 2.5 mA flowing the other way. LX flew to the catch diode, and once the diode let go LX rang at a few MHz with its own few pF against the 1 mH. Over the next 23 us the ring fell from 1.8 V to 1 mV peak to peak, and ngspice needed 4103 steps of about 5 ns (70 s of CPU) to follow it before the detector's next decision.

**Cause.** The trim code sets the pulse in steps of about 2 us, so a pulse at the best code still ends up to about 1 us away from the current's zero, with up to about 2.5 mA left in the inductor. Nothing damped the LX node's tank: the inductor is a series R and L, and the switch and catch diodes add only a few pF and little loss at MHz.

**Fix.** An RC snubber from LX to ground in the SSHI block: 9 cap_cmim units of 25 um (about 8 pF) and an rppd of two 19.5 um segments (about 20 kOhm), near the square root of L over the pin's own capacitance. At 25 kHz, the flip's own frequency, it is 0.8 MOhm against the 158 Ohm tank, and it costs under 0.1 uW at 400 flips a second. In the same run with the snubber (hand run, schematic) the stretch after the pulse took 200 steps (8.4 s of CPU) instead of 4103. The block is redrawn with it, DRC clean and LVS matched.

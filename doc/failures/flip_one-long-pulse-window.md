# One-flip deck: a pulse longer than the window

**Failed.** With the planted fault that triples the one-shot's base timing capacitor, the model's command stopped at tt in the CI runs of commits 04f717d and 926f58e, so the sign-off read an error instead of a failing power_gain row and did not count the fault as caught. At fast the same fault gave 1.18x.

**Cause.** The one flip from rest is measured 32 us after START in a 35 us deck. At tt the faulted pulse lasts 45.7 us, so it had not ended when the deck did, and the flip was refused as a missing pulse. The window was sized for the widths the one-shot gives, not for a one-shot that is far off.

**Fix.** Where 1.05 times the one-shot's own width exceeds the 32 us of settling, the deck is lengthened by that much, so the flip is measured the same 32 us after the pulse can have ended. Widths of up to 30.4 us keep the old window. With the fault in, a hand run of the model at tt (schematic) gives a pulse of 45.66 us, a flip that rings back past zero, and a power gain of 2.188x, under the 3x of power_gain.

# gh_ldo: phase margin 23 degrees at 10 uA

**Failed.** With a 40/0.5 um pass device (8 fingers), 4/8 um mirror loads and a 40/4 um pair, ldo_loop gave 23 degrees at 10 uA (VS 1.4 and 3.0 V, tt), crossing at 7 kHz.

**Cause.** The output pole (C_DD with the load) and the gate pole (OTA output resistance with about 0.4 pF of gate load) both sat below the crossover. Above both poles the loop gain goes as gm_ota gm_pass / (s^2 C_gate C_DD), so it does not depend on the OTA output resistance. Shortening only the OTA devices left the margin at 35 degrees.

**Fix.** A smaller pass device (6/1 um) lowers both gm and gate capacitance at 10 uA. L = 0.5 um loads and L = 1 um pair devices lower the OTA output resistance, so the gate pole moves above the crossover. The worst margin is now 52 degrees (slow, 3.0 V, 10 uA), crossing near 3.3 kHz, with C_DD kept at 100 nF. The DC loop gain at 10 uA fell to 40 to 52 dB, which still holds VDD within 2.3%.

# gh_pulsegen: floating comparator tails while idle

Between pulses the pulse generator switches its forcing amplifier and its comparator off by opening their tail switches (ME1, ME2, ME3). The tails `en1`, `en2` and `en3` then had no path to a rail and were held only by leakage. In whole-IP runs the stop of ngspice came sooner with this block in the circuit, and a test with pull-ups on these nodes ran 300 ms without stopping (the pull-ups drew current, so they were not kept).

Fix: three small switches clamp the idle tails with no path for current. MZ1 and MZ2 tie `en1` and `en2` to VDD while `run` is low, where the stopped branches have no way to ground, and MZ3 ties `en3` to ground while `qn` is high, where `o3` is already held low. The pulse width at tt and code 4 stayed at 19.97 us, and the idle current went from 0.56 to 0.75 nA. This alone did not make the whole-IP transients run through.

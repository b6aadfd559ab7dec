# gh_ldo: VDD stayed high after a fast ramp

**Failed.** The first ldo bench ramped VS from zero in 2 ms. VDD settled at 1.249 V (4.0% error at tt, 2.5 V, no load) and was still there 6 ms later.

**Cause.** The start-up kick of the reference overshoots VREF to about 0.9 V for a few hundred microseconds. On a 2 ms ramp, VS was already above 1.2 V during the overshoot, so the LDO charged C_DD above 1.2 V. A single-stage LDO cannot sink current, and only the 20 nA of the feedback divider discharges 100 nF.

**Fix.** The bench ramps over 10 ms, so the overshoot is over before VS reaches 1.2 V, and it settles for 15 ms before measuring. The hazard is still in the circuit. A VS step from zero to above 1.2 V within about 1 ms leaves VDD high for seconds at no load. In the cold start VS rises by about 2 V/s, far slower than that.

# gh_zcd: zero crossings reached the controller before Rdy

**Failed.** The whole-IP cold start at tt stopped at 59.7 ms with "timestep too small", reported at `xip.xreference.xq1`. VS was 0.73 V and the LDO was in dropout, so VDD sat at 0.17 V.

**Cause.** The zero-crossing detector runs from VS and its bias, so it tracked the transducer long before Rdy. Its edges went through the VDD-level output chain into the controller, which was clocking its flip-flops at a VDD of 0.17 V. In the last accepted steps the detector output (`o5_p`) and the clock of the `trigger_p` flip-flop were switching, while the reference node named in the message was quiet. The run passed 100 ms (VS 0.86 V) with the detector removed, and also with the controller removed. Apart from the simulator stopping, a controller that takes edges at an unregulated VDD can set `mode2` or start a flip before Rdy.

**Fix.** The detector has an enable input EN in the storage domain. Two small PMOS (MHP, MHN) pull the second-stage gates `d_p` and `d_n` to VS while EN is low, so `o2_p`/`o2_n` stay low and ZP/ZN stay low. EN is Rdy brought into the VS domain by a third `gh_levelshift` in the top (`xshift_rdy`), which draws no static current and powers up with its output low.

**Result.** With the fix the cold start at tt ran to 247 ms, where VS reached the Rdy threshold (1.612 V). Up to that point ZP, ZN, `mode2` and `linkoff` stayed below 1 uV and VDD was regulated at 1.202 V. The run then stopped at the supply check's decision (see `whole-ip-timestep-at-decisions.md`), so Rdy, mode 2 and the detector with EN high were not simulated in the whole IP. The detector has no block bench of its own and was not rerun alone.

# gh_reference: draw below Rdy

**Failed.** At VS = 1.4 V the reference alone drew 0.10 uA at tt and 0.15 uA at fast, and 0.24 and 0.36 uA together with the LDO, against the 0.3 uA that the cold-start budget gives the whole IP below Rdy. IBL and IBZ reached 27.5 nA at fast, above their 25 nA limit.

**Cause.** Four full copies of a 27 nA core (MP1 to MP4), and a VREF branch that carried the whole core current.

**Fix.** The core runs at about 19 nA at tt (R1 and R4 longer), with R4 set so that the slow and fast corners meet. MP3 is a half copy into an R3 of 57 MOhm, and MP4 a quarter copy into MN0, with MN3 and MN4 at 2.75 times MN0 for 15 nA at tt (11 nA slow, 22 nA fast). The start-up stands at about 4 nA. The reference now draws 0.057 uA at tt, 0.043 uA at slow and 0.084 uA at fast, and 0.19, 0.14 and 0.27 uA with the present LDO.

The price is resistor area, about 62 mm of 0.5 um rhigh against 38 mm, and a 2 pF cap_cmim on VREF. The higher node impedance let the LDO's own start-up lift VREF by 0.4% through its input pair, and the capacitor brings that under 0.3%.

**Second step.** With the detector's held-off draw gone (see gh_zcd-draw-held-off), the whole IP still drew 0.365 uA at fast with VS held at 1.55 V, just below Rdy. A run with a zero-volt source in each block's supply split it into 84 nA for the reference, 193 nA for the LDO's own bias and dividers, and 65 nA passed on to VDD (47 nA of it the controller's standard-cell leakage at 70 C). IBL is now a 7.5 nA sink at tt (MN3 halved), which halves every LDO bias, and the VS tap divider is twice as long. The feedback divider was tried twice as long as well, but with only 11 nA of least load the OTA could not hold VDD at 3.0 V and no load (6.3 % high at slow), so it stays. The benches below_rdy (whole IP, VS held at 1.55 V after a 20 ms ramp, transducer still) give 0.164, 0.098 and 0.286 uA at tt, slow and fast, within the 0.3 uA. The LDO rows are still met (vdd_regulation worst 1.67 % at slow, 3.0 V, no load; ldo_stability worst 58.6 degrees), and the Rdy thresholds on the 40 V/s triangle moved to 1.682 V rising and 1.358 V falling at tt, because the slower Y node adds delay on that fast ramp.

gustharvest reference start-up on storage ramps from zero
.param vstore=2.5

* start-up row, VS from zero to 3.0 V in 10 ms
Vsrc src 0 PWL(0 0 10m 3.0 12m 3.0)
Rsrc src vs 10
Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibias rdy rdyvs hold gh_ldo
Vibl ibias ibl 0
Xzcd pz pz vs vs sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0
Cdd vdd 0 100n
Crdy rdy 0 5f
Crdyvs rdyvs 0 10f
Chold hold 0 10f

* fast ramp, 100 us
Vsrc_fast src_fast 0 PWL(0 0 100u 3.0)
Rsrc_fast src_fast vs_fast 10
Xref_fast vs_fast 0 vref_fast ibl_fast ibz_fast gh_reference
Xldo_fast vs_fast vdd_fast 0 vref_fast ibl_fast rdy_fast rdyvs_fast hold_fast gh_ldo
Xzcd_fast ibz_fast ibz_fast vs_fast vs_fast sg13_hv_pmos w=2u l=4u ng=1
Cdd_fast vdd_fast 0 100n
Crdy_fast rdy_fast 0 5f
Crdyvs_fast rdyvs_fast 0 10f
Chold_fast hold_fast 0 10f

* slow ramp, 100 ms
Vsrc_slow src_slow 0 PWL(0 0 100m 3.0)
Rsrc_slow src_slow vs_slow 10
Xref_slow vs_slow 0 vref_slow ibl_slow ibz_slow gh_reference
Xldo_slow vs_slow vdd_slow 0 vref_slow ibl_slow rdy_slow rdyvs_slow hold_slow gh_ldo
Xzcd_slow ibz_slow ibz_slow vs_slow vs_slow sg13_hv_pmos w=2u l=4u ng=1
Cdd_slow vdd_slow 0 100n
Crdy_slow rdy_slow 0 5f
Crdyvs_slow rdyvs_slow 0 10f
Chold_slow hold_slow 0 10f

* VS held at 1.4, 2.5 and 3.0 V, with the reference's own supply current on Viref
Vsrc_hold src_hold 0 PWL(0 0 10m 1.4 30m 1.4 31m 2.5 50m 2.5 51m 3.0)
Rsrc_hold src_hold vs_hold 10
Viref vs_hold vs_ref 0
Xref_hold vs_ref 0 vref_hold ibl_hold ibz_hold gh_reference
Xldo_hold vs_hold vdd_hold 0 vref_hold ibias_hold rdy_hold rdyvs_hold hold_hold gh_ldo
Vibl_hold ibias_hold ibl_hold 0
Xzcd_hold pz_hold pz_hold vs_hold vs_hold sg13_hv_pmos w=2u l=4u ng=1
Vibz_hold pz_hold ibz_hold 0
Cdd_hold vdd_hold 0 100n
Crdy_hold rdy_hold 0 5f
Crdyvs_hold rdyvs_hold 0 10f
Chold_hold hold_hold 0 10f

* short steps where the references and LDOs decide
* Breakpoint trains keep the steps short where any of the four copies decides, at times set by their ramps:
* every 10 us over the 100 us ramp and the 3.4 ms after it, from the start to 4.5 ms after the 1.4 V copy
* reaches its level (the start-up ramp and the hold ramp, each to past its VDD window's 2 ms hold) and over
* the step to 2.5 V, and over the 1.5 to 1.86 V part of the 100 ms ramp (Rdy), and every 400 us over its
* 0.4 to 1.4 V part (the reference's start and the VDD window's hold). That bounds the step to 4 and 160 us.
* Every window that holds a Rdy decision runs on past RDY's settling timer, because RDY's Schmitt trigger
* stopped the run inside 40 us steps at tt. The flat parts take steps of up to 500 us. Each train has equal
* rise, width and fall, because ngspice 45 sets no breakpoint after the first pulse of a train with zero width.
.param fine_gap=10u slow_gap=400u
Vfine_fast fine0 0 pulse(0 1 0 {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(3.5m / (3*fine_gap))})
Vfine_start fine1 fine0 pulse(0 1 0 {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(14.5m / (3*fine_gap))})
Vfine_hold fine2 fine1 pulse(0 1 29.9m {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(2.6m / (3*fine_gap))})
Vfine_slow fine3 fine2 pulse(0 1 13m {slow_gap} {slow_gap} {slow_gap} {3*slow_gap} {ceil(34m / (3*slow_gap))})
Vfine_rdy fine4 fine3 pulse(0 1 50m {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(12m / (3*fine_gap))})
Rfine fine4 0 1meg

.option method=gear reltol=1e-4
.control
save v(vs) v(vref) i(vibl) i(vibz) v(vref_fast) v(vref_slow) v(vref_hold) i(viref) i(vibl_hold) i(vibz_hold)
tran 20u 112m 0 500u
if time[length(time) - 1] < 111.9m
  echo "ref_start: transient stopped early"
  quit 1
end

* start-up row
let ibl_final = 0
meas tran ibl_final find i(vibl) at=11.9m
if ibl_final < 5n
  echo "ref_start: IBL is only $&ibl_final A at the end of the ramp"
  quit 1
end
let ibz_final = 0
meas tran ibz_final find i(vibz) at=11.9m
if ibz_final < 5n
  echo "ref_start: IBZ is only $&ibz_final A at the end of the ramp"
  quit 1
end

* the last upward crossing, so a start-up kick that overshoots early does not count, and before VS
* reaches the Rdy level at 5.33 ms: later, at 2.28 V at tt, an edge in the LDO pulls IBL through zero
* for a few ns, and the last crossing would read that edge
let target = 0.9 * ibl_final
let t90 = -1
meas tran t90 when i(vibl)=target rise=last to=5.3m
* a failed measure leaves 0, not -1
if t90 <= 0
  echo "ref_start: IBL never reached 90% of its final value"
  quit 1
end
let v_start_v = -1
meas tran v_start_v find v(vs) at=t90
if v_start_v < 0
  echo "ref_start: no VS at the 90% point"
  quit 1
end

* overshoot on both ramps, to the end of the run
let vref_peak_fast_v = -1
meas tran vref_peak_fast_v max v(vref_fast) from=0 to=112m
let vref_peak_slow_v = -1
meas tran vref_peak_slow_v max v(vref_slow) from=0 to=112m
if vref_peak_fast_v < 0.3
  echo "ref_start: VREF never came up on the fast ramp"
  quit 1
end
if vref_peak_slow_v < 0.3
  echo "ref_start: VREF never came up on the slow ramp"
  quit 1
end

* levels and draw, each taken just before the next step
let vref_1v4_v = -1
let vref_2v5_v = -1
let vref_3v0_v = -1
let i_ref = -1
let ibl_1v4 = -1
let ibz_1v4 = -1
meas tran vref_1v4_v find v(vref_hold) at=29.9m
meas tran vref_2v5_v find v(vref_hold) at=49.9m
meas tran vref_3v0_v find v(vref_hold) at=69.9m
meas tran i_ref find i(viref) at=29.9m
meas tran ibl_1v4 find i(vibl_hold) at=29.9m
meas tran ibz_1v4 find i(vibz_hold) at=29.9m
if vref_1v4_v < 0.3
  echo "ref_start: no VREF at VS = 1.4 V"
  quit 1
end
if vref_2v5_v < 0.3
  echo "ref_start: no VREF at VS = 2.5 V"
  quit 1
end
if vref_3v0_v < 0.3
  echo "ref_start: no VREF at VS = 3.0 V"
  quit 1
end
if i_ref <= 0
  echo "ref_start: no reference supply current at VS = 1.4 V"
  quit 1
end
if ibl_1v4 < 5n
  echo "ref_start: IBL is only $&ibl_1v4 A at VS = 1.4 V"
  quit 1
end
if ibz_1v4 < 5n
  echo "ref_start: IBZ is only $&ibz_1v4 A at VS = 1.4 V"
  quit 1
end

let ibl_na = ibl_final * 1e9
let ibz_na = ibz_final * 1e9
let i_ref_ua = i_ref * 1e6
let ibl_1v4_na = ibl_1v4 * 1e9
let ibz_1v4_na = ibz_1v4 * 1e9
echo "v_start_v = $&v_start_v"
echo "vref_peak_fast_v = $&vref_peak_fast_v"
echo "vref_peak_slow_v = $&vref_peak_slow_v"
echo "i_ref_ua = $&i_ref_ua"
echo "vref_1v4_v = $&vref_1v4_v"
echo "vref_2v5_v = $&vref_2v5_v"
echo "vref_3v0_v = $&vref_3v0_v"
echo "ibl_na = $&ibl_na"
echo "ibz_na = $&ibz_na"
echo "ibl_1v4_na = $&ibl_1v4_na"
echo "ibz_1v4_na = $&ibz_1v4_na"
.endc
.end

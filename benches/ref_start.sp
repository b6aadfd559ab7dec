gustharvest reference start-up on a storage ramp from zero
.param vstore=2.5

Vsrc src 0 PWL(0 0 10m 3.0 12m 3.0)
Rsrc src vs 10

Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibias rdy gh_ldo
Vibl ibias ibl 0

Xzcd pz pz vs vs sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0

Cdd vdd 0 100n
Crdy rdy 0 5f

.option method=gear reltol=1e-4
.control
save v(vs) v(vref) i(vibl) i(vsrc)
tran 5u 12m

let ibl_final = 0
meas tran ibl_final find i(vibl) at=11.9m
meas tran vref_final find v(vref) at=11.9m
if ibl_final < 5n
  echo "ref_start: IBL is only $&ibl_final A at the end of the ramp"
  quit 1
end

* the last upward crossing, so a start-up kick that overshoots early does not count
let target = 0.9 * ibl_final
let t90 = -1
meas tran t90 when i(vibl)=target rise=last
if t90 < 0
  echo "ref_start: IBL never reached 90% of its final value"
  quit 1
end
meas tran v_start_v find v(vs) at=t90
meas tran is_peak_ua max i(vsrc) from=0 to=t90
let ibl_na = ibl_final * 1e9
echo "v_start_v = $&v_start_v"
echo "ibl_na = $&ibl_na"
echo "vref_v = $&vref_final"
.endc
.end

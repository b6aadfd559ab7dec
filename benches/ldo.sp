gustharvest LDO regulation and quiescent current
.param vstore=2.5 iload=0

* storage through 10 ohm, ramped from zero so the reference starts as it does in use
Vsrc src 0 PWL(0 0 10m {vstore})
Rsrc src vs 10

Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibl rdy rdyvs hold gh_ldo
Crdyvs rdyvs 0 10f
Chold hold 0 10f

* zero-crossing detector input stands in for the IBZ load, on its own source so iq_ua leaves it out
Vzcd vz 0 {vstore}
Xzcd pz pz vz vz sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0

* C_DD, the load after VDD is up, and a logic gate on RDY
Cdd vdd 0 100n
Iload vdd 0 PWL(0 0 20m 0 20.1m {iload})
Crdy rdy 0 5f

* the load value as a node, for the figures
Vpar ipar 0 {iload}

* short steps where the LDO decides
* Breakpoints every 10 us keep the step at 4 us or less over the load step and over the ramp from VS = 0.3 V,
* below which nothing conducts, to 4 ms after VS passes 1.7 V or ends lower. That spans the reference's start,
* the Rdy comparator, the VDD window, the 2 ms hold that follows it and the settling timer before RDY. With
* 14 us steps the fast corner at 3.0 V stopped where RDY's Schmitt trigger turned. The flat parts take steps
* of up to 100 us. Each train has equal rise, width and fall, because ngspice 45 sets no breakpoint after the
* first pulse of a train with zero width.
.param fine_gap=10u
Vfine_ramp fine1 0 pulse(0 1 {3m / vstore} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap}
+ {ceil((min(17m / vstore, 10m) + 4m - 3m / vstore) / (3*fine_gap))})
Vfine_load fine2 fine1 pulse(0 1 19.95m {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(0.84m / (3*fine_gap))})
Rfine fine2 0 1meg

.option method=gear reltol=1e-4
.control
save v(vdd) v(vs) i(vsrc) v(rdy) v(vref) v(ipar)
tran 5u 28m 0 100u
if time[length(time) - 1] < 27.9m
  echo "ldo: transient stopped early"
  quit 1
end

let vdd_max = -1
let vdd_min = -1
meas tran vdd_max max v(vdd) from=25m to=28m
meas tran vdd_min min v(vdd) from=25m to=28m
meas tran isrc avg i(vsrc) from=27m to=28m
meas tran vref_v find v(vref) at=27.9m
meas tran rdy_v find v(rdy) at=27.9m
meas tran iload_a find v(ipar) at=27.9m
if vdd_min < 0
  echo "ldo: no VDD figure from the transient"
  quit 1
end

let err_hi = abs(vdd_max - 1.2)
let err_lo = abs(vdd_min - 1.2)
let vdd_err_pct = 100 * (err_hi + err_lo + abs(err_hi - err_lo)) / 2 / 1.2
let iq_ua = (-isrc - iload_a) * 1e6
echo "vdd_err_pct = $&vdd_err_pct"
echo "iq_ua = $&iq_ua"
echo "vdd_max_v = $&vdd_max"
echo "vdd_min_v = $&vdd_min"
echo "vref_v = $&vref_v"
echo "rdy_v = $&rdy_v"
.endc
.end

gustharvest Rdy thresholds on a slow storage triangle
.param vstore=2.5

* 0 to 1.2 V to start the reference, then 1.2 -> 2.0 -> 1.2 V at 40 V/s
Vsrc src 0 PWL(0 0 2m 1.2 4m 1.2 24m 2.0 44m 1.2)
Rsrc src vs 10

Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibl rdy rdyvs hold gh_ldo
Crdyvs rdyvs 0 10f
Chold hold 0 10f

Vzcd vz 0 2.5
Xzcd pz pz vz vz sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0

Cdd vdd 0 100n
Rload vdd 0 1.2meg
Crdy rdy 0 5f

* short steps all through
* Breakpoints every 5 us keep the step at 2 us or less, because Rdy decides within a few microseconds and
* 10 us steps stopped the slow corner at the rising decision. The train has equal rise, width and fall,
* because ngspice 45 sets no breakpoint after the first pulse of a train with zero width.
.param fine_gap=5u
Vfine fine 0 pulse(0 1 0 {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {ceil(44m / (3*fine_gap))})
Rfine fine 0 1meg

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(rdyvs)
tran 10u 44m 0 20u
if time[length(time) - 1] < 43.9m
  echo "rdy: transient stopped early"
  quit 1
end

* The thresholds are read on RDYVS at half of VS. RDY, at half of VDD, rises a settling time later, which
* this ramp turns into tens of millivolts, and falls with RDYVS.
let rdyvs_rel = v(rdyvs) / v(vs)
let rdy_rel = v(rdy) / v(vdd)
let t_decide = -1
let t_rise = -1
let t_fall = -1
meas tran t_decide when rdyvs_rel=0.5 rise=1 from=4m
meas tran t_rise when rdy_rel=0.5 rise=1 from=4m
meas tran t_fall when rdyvs_rel=0.5 fall=1 from=24m
if (t_decide < 0) | (t_rise < 0)
  echo "rdy: RDYVS or RDY never rose on the up-ramp"
  quit 1
end
if t_fall < 0
  echo "rdy: RDYVS never fell on the down-ramp"
  quit 1
end
let t_out_fall = -1
meas tran t_out_fall when rdy_rel=0.5 fall=1 from=24m
if t_out_fall < 0
  echo "rdy: RDY never fell on the down-ramp"
  quit 1
end
meas tran rdy_rise_v find v(vs) at=t_decide
meas tran rdy_fall_v find v(vs) at=t_fall
meas tran rdy_out_rise_v find v(vs) at=t_rise
meas tran rdy_out_fall_v find v(vs) at=t_out_fall

* RDY must stay low while VS comes up from zero
let t_early = t_rise - 100u
meas tran rdy_early_v max v(rdy) from=0 to=t_early
echo "rdy_rise_v = $&rdy_rise_v"
echo "rdy_fall_v = $&rdy_fall_v"
echo "rdy_out_rise_v = $&rdy_out_rise_v"
echo "rdy_out_fall_v = $&rdy_out_fall_v"
echo "rdy_early_v = $&rdy_early_v"
.endc
.end

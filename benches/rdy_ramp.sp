gustharvest Rdy on a fast storage ramp, RDY must wait for VDD
.param vstore=2.5

* storage brought up from zero to 2.5 V in 100 us; at slow RDY rises near 2.9 ms
Vsrc src 0 PWL(0 0 100u 2.5 4m 2.5)
Rsrc src vs 10

Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibl rdy rdyvs hold gh_ldo

* next stages: detector bias, detector enable, two shifter holds, the controller
Xzcd pz pz vs vs sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0
Crdyvs rdyvs 0 10f
Chold hold 0 10f
Crdy rdy 0 10f

* system load that RDY switches on
Cdd vdd 0 100n
Rload vdd loadsw 1.2meg
Xloadsw loadsw rdy 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(rdyvs) v(hold) v(vref)
tran 2u 4m 0 2u
if time[length(time) - 1] < 3.99m
  echo "rdy_ramp: transient stopped early"
  quit 1
end

* VDD when RDY first passes half of the lowest good VDD
let t_rise = -1
meas tran t_rise when v(rdy)=0.57 rise=1
if t_rise <= 0
  echo "rdy_ramp: RDY never rose"
  quit 1
end
meas tran rdy_vdd_v find v(vdd) at=t_rise
let t_vs = -1
meas tran t_vs when v(rdyvs)=1.25 rise=1
if t_vs <= 0
  echo "rdy_ramp: the storage-domain Rdy never rose"
  quit 1
end
meas tran rdyvs_vdd_v find v(vdd) at=t_vs
let rdy_delay_ms = (t_rise - t_vs) * 1e3
meas tran hold_end_v find v(hold) at=3.9m
meas tran vref_peak_v max v(vref)
meas tran vdd_peak_v max v(vdd)
echo "rdy_vdd_v = $&rdy_vdd_v"
echo "rdyvs_vdd_v = $&rdyvs_vdd_v"
echo "rdy_delay_ms = $&rdy_delay_ms"
echo "hold_end_v = $&hold_end_v"
echo "vref_peak_v = $&vref_peak_v"
echo "vdd_peak_v = $&vdd_peak_v"
.endc
.end

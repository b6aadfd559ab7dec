gustharvest Rdy and HOLD decision times on a slow storage ramp, and RDY after the settling timer

* start the reference at 1.5 V, cross Rdy up and down at 2 V/s, then drop VS until the supply check raises HOLD
Vsrc src 0 PWL(0 0 2m 1.5 6m 1.5 9m 1.56 49m 1.64 52m 1.7 54m 1.7 67m 1.44 107m 1.36 128m 1.15 140m 1.15)
Rsrc src vs 10

Xref vs 0 vref ibl ibz gh_reference

* the LDO's own draw is its VS current less what leaves its VDD pin
Vldo vs vs_ldo 0
Vout vdd_ldo vdd 0
Xldo vs_ldo vdd_ldo 0 vref ibl rdy rdyvs hold gh_ldo
Crdyvs rdyvs 0 10f
Chold hold 0 10f

Vzcd vz 0 2.5
Xzcd pz pz vz vz sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0

Cdd vdd 0 100n
Rload vdd 0 1.2meg
Crdy rdy 0 5f

* Edges every 10 ns over each decision, placed by the first pass. The first pass takes 5 us steps and finds
* each decision up to 7 us early. With 20 us steps it stopped at the Rdy decision at the fast corner, and
* 5 us steps stop at tt as well, so a pass that stops says so and the run is repeated with shorter steps.
Vwin1 win1 0 pulse(0 1 1 10n 10n 10p 20n 1)
Vwin2 win2 0 pulse(0 1 1 10n 10n 10p 20n 1)
Vwin3 win3 0 pulse(0 1 1 10n 10n 10p 20n 1)
Vwin4 win4 0 pulse(0 1 1 10n 10n 10p 20n 1)
Rwin1 win1 0 1k
Rwin2 win2 0 1k
Rwin3 win3 0 1k
Rwin4 win4 0 1k
Vwin5 win5 0 pulse(0 1 1 10n 10n 10p 20n 1)
Rwin5 win5 0 1k

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(rdyvs) v(hold) v(xldo.y) v(xldo.yb) v(xldo.vx) v(xldo.rdyb) v(xldo.timer) v(xldo.trip) i(vldo) i(vout)

* first pass
tran 10u 140m 0 5u
if time[length(time) - 1] < 139.9m
  echo "rdy_decide: transient stopped early"
  quit 1
end

let y_rel = v(xldo.y) / v(vs)
let hold_rel = v(hold) / v(vs)
let t_hold_fall = -1
let t_y_rise = -1
let t_y_fall = -1
let t_hold_rise = -1
let t_rdy_rise = -1
let rdy_rel = v(rdy) / v(vdd)
meas tran t_hold_fall when hold_rel=0.5 fall=1 from=1m
meas tran t_y_rise when y_rel=0.5 rise=1 from=6m
meas tran t_y_fall when y_rel=0.5 fall=1 from=54m
meas tran t_hold_rise when hold_rel=0.5 rise=1 from=107m
meas tran t_rdy_rise when rdy_rel=0.5 rise=1 from=6m
if (t_hold_fall < 0) | (t_y_rise < 0) | (t_y_fall < 0) | (t_hold_rise < 0) | (t_rdy_rise < 0)
  echo "rdy_decide: a decision is missing from the first pass"
  quit 1
end

* second pass, 30 us over each decision
let start = t_hold_fall - 10u
set hold_fall_from = $&start
let start = t_y_rise - 10u
set rise_from = $&start
let start = t_y_fall - 10u
set fall_from = $&start
let start = t_hold_rise - 10u
set hold_rise_from = $&start
let start = t_rdy_rise - 10u
set rdy_from = $&start
alter @vwin1[pulse] = [ 0 1 $hold_fall_from 10n 10n 10p 20n 1500 ]
alter @vwin2[pulse] = [ 0 1 $rise_from 10n 10n 10p 20n 1500 ]
alter @vwin3[pulse] = [ 0 1 $fall_from 10n 10n 10p 20n 1500 ]
alter @vwin4[pulse] = [ 0 1 $hold_rise_from 10n 10n 10p 20n 1500 ]
alter @vwin5[pulse] = [ 0 1 $rdy_from 10n 10n 10p 20n 1500 ]
tran 10u 140m 0 5u
if time[length(time) - 1] < 139.9m
  echo "rdy_decide: transient stopped early"
  quit 1
end

let y_rel = v(xldo.y) / v(vs)
let yb_rel = v(xldo.yb) / v(vs)
let rdyvs_rel = v(rdyvs) / v(vs)
let rdy_rel = v(rdy) / v(vdd)
let hold_rel = v(hold) / v(vs)
let vx_rel = v(xldo.vx) / v(vs)
let rdyb_rel = v(xldo.rdyb) / v(vdd)

* where each decision starts
let y10r = -1
let y90f = -1
let h90f = -1
let h10f = -1
let h10r = -1
let h90r = -1
meas tran y10r when y_rel=0.1 rise=1 from=$rise_from
meas tran y90f when y_rel=0.9 fall=1 from=$fall_from
meas tran h90f when hold_rel=0.9 fall=1 from=$hold_fall_from
meas tran h10f when hold_rel=0.1 fall=1 from=$hold_fall_from
meas tran h10r when hold_rel=0.1 rise=1 from=$hold_rise_from
meas tran h90r when hold_rel=0.9 rise=1 from=$hold_rise_from

* thresholds where RDYVS passes half of VS; RDY follows the rising one after the settling timer
let t_mid = -1
meas tran t_mid when rdyvs_rel=0.5 rise=1 from=$rise_from
meas tran rdy_rise_v find v(vs) at=t_mid
let t_out = -1
meas tran t_out when rdy_rel=0.5 rise=1 from=$rdy_from
let rdy_delay = t_out - t_mid
meas tran rdy_out_rise_v find v(vs) at=t_out
let t_trip = -1
meas tran t_trip when rdyb_rel=0.5 fall=1 from=$rdy_from
meas tran timer_trip_v find v(xldo.timer) at=t_trip
meas tran t_mid when rdyvs_rel=0.5 fall=1 from=$fall_from
meas tran rdy_fall_v find v(vs) at=t_mid

* 10 to 90 % times, and the span from the first to the last of Y, YB and RDYVS rising and of Y, YB, RDYVS
* and RDY falling
meas tran y_rise trig y_rel val=0.1 rise=1 td=$rise_from targ y_rel val=0.9 rise=1 td=$rise_from
meas tran rdyvs_rise trig rdyvs_rel val=0.1 rise=1 td=$rise_from targ rdyvs_rel val=0.9 rise=1 td=$rise_from
meas tran rdy_rise trig rdy_rel val=0.1 rise=1 td=$rdy_from targ rdy_rel val=0.9 rise=1 td=$rdy_from
meas tran rdyb_fall trig rdyb_rel val=0.9 fall=1 td=$rdy_from targ rdyb_rel val=0.1 fall=1 td=$rdy_from
meas tran span_yb trig y_rel val=0.1 rise=1 td=$rise_from targ yb_rel val=0.1 fall=1 td=$rise_from
meas tran span_rdyvs trig y_rel val=0.1 rise=1 td=$rise_from targ rdyvs_rel val=0.9 rise=1 td=$rise_from
compose spans values $&y_rise $&span_yb $&span_rdyvs
let chain_rise = vecmax(spans)
meas tran y_fall trig y_rel val=0.9 fall=1 td=$fall_from targ y_rel val=0.1 fall=1 td=$fall_from
meas tran rdyvs_fall trig rdyvs_rel val=0.9 fall=1 td=$fall_from targ rdyvs_rel val=0.1 fall=1 td=$fall_from
meas tran rdy_fall trig rdy_rel val=0.9 fall=1 td=$fall_from targ rdy_rel val=0.1 fall=1 td=$fall_from
meas tran span_yb trig y_rel val=0.9 fall=1 td=$fall_from targ yb_rel val=0.9 rise=1 td=$fall_from
meas tran span_rdyvs trig y_rel val=0.9 fall=1 td=$fall_from targ rdyvs_rel val=0.1 fall=1 td=$fall_from
meas tran span_rdy trig y_rel val=0.9 fall=1 td=$fall_from targ rdy_rel val=0.1 fall=1 td=$fall_from
compose spans values $&y_fall $&span_yb $&span_rdyvs $&span_rdy
let chain_fall = vecmax(spans)
meas tran hold_fall trig hold_rel val=0.9 fall=1 td=$hold_fall_from targ hold_rel val=0.1 fall=1 td=$hold_fall_from
meas tran hold_rise trig hold_rel val=0.1 rise=1 td=$hold_rise_from targ hold_rel val=0.9 rise=1 td=$hold_rise_from

* each edge must lie inside its window, or it was taken in long steps
let rise_to = $rise_from + 30u
let fall_to = $fall_from + 30u
let hold_fall_to = $hold_fall_from + 30u
let hold_rise_to = $hold_rise_from + 30u
let rdy_to = $rdy_from + 30u
if (y10r < $rise_from) | (y10r + chain_rise > rise_to) | (y90f < $fall_from) | (y90f + chain_fall > fall_to)
  echo "rdy_decide: an Rdy edge fell outside its window"
  quit 1
end
if (h90f < $hold_fall_from) | (h10f > hold_fall_to) | (h10r < $hold_rise_from) | (h90r > hold_rise_to)
  echo "rdy_decide: a HOLD edge fell outside its window"
  quit 1
end
let r10 = -1
let r90 = -1
meas tran r10 when rdy_rel=0.1 rise=1 from=$rdy_from
meas tran r90 when rdy_rel=0.9 rise=1 from=$rdy_from
if (r10 < $rdy_from) | (r90 > rdy_to)
  echo "rdy_decide: the RDY edge after the settling timer fell outside its window"
  quit 1
end

* the window comparator's last call of VDD good before HOLD falls starts the timer
let t_good = -1
meas tran t_good when vx_rel=0.5 fall=last to=$hold_fall_from
let hold_delay_ms = (h90f - t_good) * 1e3

* LDO draw while VS climbs from 1.56 to 1.58 V
let i_ldo = i(vldo) - i(vout)
meas tran i_below avg i_ldo from=9m to=19m

let y_rise_us = y_rise * 1e6
let y_fall_us = y_fall * 1e6
let rdyvs_rise_us = rdyvs_rise * 1e6
let rdyvs_fall_us = rdyvs_fall * 1e6
let rdy_rise_us = rdy_rise * 1e6
let rdyb_fall_us = rdyb_fall * 1e6
let rdy_delay_ms = rdy_delay * 1e3
let rdy_fall_us = rdy_fall * 1e6
let chain_rise_us = chain_rise * 1e6
let chain_fall_us = chain_fall * 1e6
let hold_fall_us = hold_fall * 1e6
let hold_rise_us = hold_rise * 1e6
let ldo_below_na = i_below * 1e9
echo "rdy_rise_v = $&rdy_rise_v"
echo "rdy_fall_v = $&rdy_fall_v"
echo "rdy_delay_ms = $&rdy_delay_ms"
echo "rdy_out_rise_v = $&rdy_out_rise_v"
echo "timer_trip_v = $&timer_trip_v"
echo "y_rise_us = $&y_rise_us"
echo "y_fall_us = $&y_fall_us"
echo "rdyvs_rise_us = $&rdyvs_rise_us"
echo "rdyvs_fall_us = $&rdyvs_fall_us"
echo "rdy_rise_us = $&rdy_rise_us"
echo "rdyb_fall_us = $&rdyb_fall_us"
echo "rdy_fall_us = $&rdy_fall_us"
echo "chain_rise_us = $&chain_rise_us"
echo "chain_fall_us = $&chain_fall_us"
echo "hold_fall_us = $&hold_fall_us"
echo "hold_rise_us = $&hold_rise_us"
echo "hold_delay_ms = $&hold_delay_ms"
echo "ldo_below_na = $&ldo_below_na"
.endc
.end

gustharvest pulse generator, one pulse from a START edge
.param code=4
.param bit2='floor(code/4)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'

* supplies and static code
vdd vdd 0 dc {vdd}
vref vref_src 0 dc 0.6
rref vref_src vref 10k
vc2 c2 0 dc {vdd*bit2}
vc1 c1 0 dc {vdd*bit1}
vc0 c0 0 dc {vdd*bit0}

* START with a 1 ns edge through 1 kOhm
vstart start_src 0 pwl(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
rstart start_src start 1k

xpg start c2 c1 c0 vdd 0 vref pulse done gh_pulsegen

* next stages: the SSHI level shifter input and the logic
cpulse pulse 0 20f
cdone done 0 10f

* start idle
.ic v(xpg.q)=0 v(xpg.qb)={vdd} v(xpg.arm)={vdd} v(xpg.armb)=0
.option method=gear reltol=1e-4
.save v(pulse) v(done) v(start) i(vdd)

.control
tran 20n 60u
if time[length(time)-1] < 59.9u
  echo "pulsegen: transient stopped early"
  quit 1
end
meas tran t_rise when v(pulse)=0.6 rise=1
meas tran t_fall when v(pulse)=0.6 fall=1
meas tran done_low when v(done)=0.6 fall=1
meas tran i_idle avg i(vdd) from=50u to=59u
let t_pulse_us = (t_fall - t_rise)*1e6
let iq_na = -i_idle*1e9
let done_lag_ns = (done_low - t_rise)*1e9
echo "t_pulse_us = $&t_pulse_us"
echo "iq_na = $&iq_na"
echo "done_lag_ns = $&done_lag_ns"
.endc
.end

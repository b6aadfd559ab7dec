gustharvest pulse generator forcing loop, loop gain by double injection at RF
.param code=4
.param bit2='floor(code/4)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'

vdd vdd 0 dc {vdd}
vref vref_src 0 dc 0.6
rref vref_src vref 10k
vc2 c2 0 dc {vdd*bit2}
vc1 c1 0 dc {vdd*bit1}
vc0 c0 0 dc {vdd*bit0}
vstart start 0 dc {vdd}
vrdy rdy 0 dc {vdd}
vmode mode2 0 dc {vdd}

xpg start c2 c1 c0 vdd 0 vref rdy mode2 pulse done gh_pulsegen
cpulse pulse 0 20f
cdone done 0 10f

* A running pulse has no DC state, because the ramp would trip the comparator. The timing node is held
* half way up its ramp, which at AC is what its picofarads do anyway, and the latch is steered to set.
vramp xpg.vc 0 dc 0.3
.nodeset v(xpg.q)={vdd} v(xpg.qb)=0 v(xpg.run)={vdd} v(xpg.qn)=0 v(xpg.set)=0 v(xpg.reset)=0
.nodeset v(xpg.hold)={vdd} v(xpg.holdb)=0 v(xpg.wait)={vdd} v(xpg.rs)=0.6 v(xpg.fb)=0.6 v(xpg.pg)=0.85

* The pair gate fb hangs on rs through RF alone, so the loop is broken there by Middlebrook's double
* injection. A current pushed from rs into fb stands for a voltage of I times RF in series with RF, and a
* current into fb is the shunt injection. Both are AC only and leave the operating point alone.
ishunt 0 xpg.fb dc 0 ac 1
iseries xpg.rs xpg.fb dc 0 ac 0

.option method=gear reltol=1e-5
.csparam vdd={vdd}
.control
op
let run_op = v(xpg.run)
let rs_op = v(xpg.rs)
let vref_op = v(vref)
let force_err_mv = 1000 * (rs_op - vref_op)

* written for the good case, so that a failed operating point (NaN) fails them too
if run_op >= 0.9 * vdd
else
  echo "pulsegen_loop: the operating point is not a running pulse, run = $&run_op V"
  quit 1
end
if abs(force_err_mv) <= 30
else
  echo "pulsegen_loop: rs is $&force_err_mv mV off VREF, the loop does not hold"
  quit 1
end
set force_err_value = "$&force_err_mv"

* shunt injection
ac dec 40 10 1g
let shunt_rs = v(xpg.rs)
let shunt_fb = v(xpg.fb)
set shunt_plot = $curplot

* series injection
alter @iseries[acmag] = 1
alter @ishunt[acmag] = 0
ac dec 40 10 1g
let series_fb = v(xpg.fb)
let shunt_rs = {$shunt_plot}.shunt_rs
let shunt_fb = {$shunt_plot}.shunt_fb

* At 10 Hz the gate takes no current, so all of the shunt current flows back through RF.
let rf_ohm = real(shunt_fb[0] - shunt_rs[0])
let rf_check = abs(imag(shunt_fb[0] - shunt_rs[0])) / rf_ohm
if rf_ohm < 100 or rf_check > 1e-3
  echo "pulsegen_loop: RF reads $&rf_ohm ohm, the break is not where it should be"
  quit 1
end

* voltage and current ratios either side of the break, then T = (Tv Ti - 1)/(Tv + Ti + 2) written with 1/Ti
let gain_voltage = -(series_fb - rf_ohm) / series_fb
let back_current = (shunt_fb - shunt_rs) / rf_ohm
let current_ratio = (1 - back_current) / back_current
let loop = (gain_voltage - current_ratio) / (gain_voltage * current_ratio + 1 + 2 * current_ratio)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let ugf_hz = -1
meas ac ugf_hz when loop_db=0 fall=1
if ugf_hz < 0
  echo "pulsegen_loop: the loop gain never crosses 0 dB"
  quit 1
end
meas ac phase_at_ugf find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=100
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
echo "rf_ohm = $&rf_ohm"
echo "force_err_mv = $force_err_value"
.endc
.end

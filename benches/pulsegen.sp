gustharvest pulse generator, level start, reset, mode-2 gating and idle current
.param code=4
.param bit2='floor(code/4)'
.param bit1='floor(code/2)-2*floor(code/4)'
.param bit0='code-2*floor(code/2)'

* nominal width of the code, which places the events below
.param tnom='19.9u*(0.65+0.1*code)'
.param tr1=2u
.param tstart_off='tr1+1.4*tnom'
.param tcut='tr1+1.5*tnom'
.param tr2='tcut+1u'
.param tm='tr2+2u'
.param tcut2='tm+1u+0.4*tnom'
.param tr3='tcut2+1u'
.param tm_on='tr3+1u'
.param tidle='tm_on+20u'
.param tend='tidle+10u'

* supplies and static code
vdd vdd 0 dc {vdd}
vref vref_src 0 dc 0.6
rref vref_src vref 10k
vc2 c2 0 dc {vdd*bit2}
vc1 c1 0 dc {vdd*bit1}
vc0 c0 0 dc {vdd*bit0}

* START, RDY and MODE2 with 1 ns edges through 1 kOhm
vstart start_src 0 pwl(0 {vdd} {tstart_off} {vdd} {tstart_off+1n} 0 {tm+1u} 0 {tm+1.001u} {vdd} {tm+2u} {vdd} {tm+2.001u} 0)
rstart start_src start 1k
vrdy rdy_src 0 pwl(0 0 {tr1} 0 {tr1+1n} {vdd} {tcut} {vdd} {tcut+1n} 0 {tr2} 0 {tr2+1n} {vdd}
+ {tcut2} {vdd} {tcut2+1n} 0 {tr3} 0 {tr3+1n} {vdd})
rrdy rdy_src rdy 1k
vmode mode_src 0 pwl(0 {vdd} {tm} {vdd} {tm+1n} 0 {tm_on} 0 {tm_on+1n} {vdd})
rmode mode_src mode2 1k

xpg start c2 c1 c0 vdd 0 vref rdy mode2 pulse done gh_pulsegen

* next stages: the SSHI level shifter input and the logic
cpulse pulse 0 20f
cdone done 0 10f

* ngspice takes a latch flip inside one long step without rejecting it, and some such steps end in a
* stop. Breakpoints every 2 ns keep the steps short at each decision: after the source edges, and from
* 0.75 to 1.27 times the nominal width, which holds the end of the first pulse and the start of the
* second at every corner.
.param fine=8n
vfine1 fine1 0 pulse(0 1 {tr1} 2n 2n 2n {fine} 13)
vfine2 fine2 0 pulse(0 1 {tr1+0.75*tnom} 2n 2n 2n {fine} {floor((0.52*tnom+1u)/fine)})
vfine3 fine3 0 pulse(0 1 {tcut} 2n 2n 2n {fine} 13)
vfine4 fine4 0 pulse(0 1 {tm+1u} 2n 2n 2n {fine} 13)
vfine5 fine5 0 pulse(0 1 {tcut2} 2n 2n 2n {fine} 13)
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg
rfine5 fine5 0 1meg

* wake with the latch set and the timing node charged, as a cold start may leave them
.ic v(xpg.q)={vdd} v(xpg.qb)=0 v(xpg.vc)=0.6
.option method=gear reltol=1e-4
.csparam vdd={vdd} tr1={tr1} tnom={tnom} tcut={tcut} tm={tm} tcut2={tcut2} tidle={tidle} tend={tend}
.save v(pulse) v(done) v(start) v(rdy) v(mode2) v(xpg.q) v(xpg.vc) i(vdd)

.control
tran 10n $&tend
let t_last = time[length(time)-1]
if t_last < tend - 0.1u
  echo "pulsegen: transient stopped early at $&t_last"
  quit 1
end

* reset held: the forced latch clears and PULSE stays low until RDY
let pulse_wake_v = -1
meas tran pulse_wake_v max v(pulse) from=0.1u to=tr1
meas tran q_wake_v find v(xpg.q) at=tr1
if pulse_wake_v < 0
  echo "pulsegen: no PULSE level while RDY is low"
  quit 1
end
if pulse_wake_v > 0.1*vdd or q_wake_v > 0.1*vdd
  echo "pulsegen: the latch did not clear while RDY was low (PULSE $&pulse_wake_v V, q $&q_wake_v V)"
  quit 1
end

* first pulse from the START level that RDY releases
let t_rise1 = -1
let t_fall1 = -1
let done_low = -1
meas tran t_rise1 when v(pulse)=0.6 rise=1 td=tr1
meas tran t_fall1 when v(pulse)=0.6 fall=1 td=tr1
meas tran done_low when v(done)=0.6 fall=1 td=tr1
if t_rise1 < 0 or t_fall1 < 0 or done_low < 0
  echo "pulsegen: no first pulse after RDY"
  quit 1
end
let start_lag_ns = (t_rise1 - tr1)*1e9
let t_pulse_us = (t_fall1 - t_rise1)*1e6
let done_lag_ns = (done_low - t_rise1)*1e9
if start_lag_ns > 100
  echo "pulsegen: the pulse came $&start_lag_ns ns after RDY"
  quit 1
end
if t_fall1 < tr1 + 0.75*tnom or t_fall1 > tr1 + 1.27*tnom
  echo "pulsegen: the first pulse ended outside its fine-step window"
  quit 1
end

* START still high when the first pulse ends: the second starts after the hold-off with vc empty
let t_rise2 = -1
meas tran t_rise2 when v(pulse)=0.6 rise=2 td=tr1
if t_rise2 < 0
  echo "pulsegen: no second pulse for a START held across the end of the first"
  quit 1
end
let hold_off_ns = (t_rise2 - t_fall1)*1e9
let t_before = t_rise2 - 2n
meas tran vc_start2_v find v(xpg.vc) at=t_before
if hold_off_ns < 100 or hold_off_ns > 1000 or abs(vc_start2_v) > 2m
  echo "pulsegen: the second pulse came $&hold_off_ns ns after the first with vc at $&vc_start2_v V"
  quit 1
end

* RDY falling mid-pulse ends it at once and empties the timing node
let t_fall2 = -1
meas tran t_fall2 when v(pulse)=0.6 fall=2 td=tr1
if t_fall2 < 0
  echo "pulsegen: the second pulse did not end"
  quit 1
end
let cut_lag_ns = (t_fall2 - tcut)*1e9
if cut_lag_ns < 0 or cut_lag_ns > 50
  echo "pulsegen: PULSE fell $&cut_lag_ns ns after RDY"
  quit 1
end
let t_emptied = tcut + 0.5u
meas tran vc_cut_v find v(xpg.vc) at=t_emptied
if abs(vc_cut_v) > 2m
  echo "pulsegen: reset left vc at $&vc_cut_v V"
  quit 1
end

* mode 1: the ramp runs on START but PULSE stays low and DONE high, until RDY cuts it
let t_mode1 = tm + 0.5u
let pulse_mode1_v = -1
meas tran pulse_mode1_v max v(pulse) from=t_mode1 to=tend
meas tran done_mode1_v min v(done) from=t_mode1 to=tend
meas tran vc_mode1_v find v(xpg.vc) at=tcut2
if pulse_mode1_v < 0
  echo "pulsegen: no PULSE level in mode 1"
  quit 1
end
if pulse_mode1_v > 0.1*vdd or done_mode1_v < 0.9*vdd
  echo "pulsegen: PULSE reached the output in mode 1 or after ($&pulse_mode1_v V)"
  quit 1
end
if vc_mode1_v < 0.1
  echo "pulsegen: the one-shot did not run in mode 1 (vc $&vc_mode1_v V)"
  quit 1
end

* idle, START low, RDY and MODE2 high
let i_idle = 1
meas tran i_idle avg i(vdd) from=tidle to=tend
if i_idle > 0
  echo "pulsegen: no idle current"
  quit 1
end
let iq_na = -i_idle*1e9

echo "t_pulse_us = $&t_pulse_us"
echo "hold_off_ns = $&hold_off_ns"
echo "start_lag_ns = $&start_lag_ns"
echo "done_lag_ns = $&done_lag_ns"
echo "cut_lag_ns = $&cut_lag_ns"
echo "iq_na = $&iq_na"
.endc
.end

gustharvest one-shot width at a code and its idle draw, on the IP's own reference and LDO
.param vstore=2.5 code=4 tstart=20u

* storage held, the reference and LDO make VREF and VDD from it
vhold vsrc 0 {vstore}
rhold vsrc VS 10
cvdd VDD 0 100n
xreference VS 0 vref ibias_ldo ibias_zcd gh_reference
xldo VS VDD 0 vref ibias_ldo rdy rdy_vs hold gh_ldo
xzcdload zcdbias zcdbias VS VS sg13_hv_pmos w=2u l=4u ng=1 m=1
vzcdbias zcdbias ibias_zcd 0

* mode 2 and the trim code from bench levels, START as the controller gives it
vlogic logic 0 1.2
rmode logic mode2 1k
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
vcode2 code2 0 {1.2*bit2}
vcode1 code1 0 {1.2*bit1}
vcode0 code0 0 {1.2*bit0}
vstart startsrc 0 pulse(0 1.2 {tstart} 1n 1n 1u 1)
rstart startsrc start 1k

* a breakpoint every 2 ns from 0.2 us before START to 1 us after it
* The one-shot's comparator powers up with the latch, and in 50 ns steps it sometimes read the ramp as
* done and cut PULSE to START's own width (tt code 5, slow code 0, fast code 0 at 2.5 V).
vfine fine 0 pulse(0 1 {tstart - 0.2u} 2n 2n 2n 8n 150)
rfine fine 0 1meg

* the one-shot's own supply current through a sense source
vsense VDD vdd_pulse 0
xpulsegen start code2 code1 code0 vdd_pulse 0 vref rdy mode2 pulse done gh_pulsegen

* next stages: the wire to the SSHI driver's input resistor, and the controller
xwire_pulse pulse 0 cparasitic c=15f
xwire_done done 0 cparasitic c=10f
xwire_start start 0 cparasitic c=10f

* rest state of the one-shot and the supplies, as in the one-flip deck
.ic v(xpulsegen.q)=0 v(xpulsegen.qb)=1.2
.ic v(vref)=0.6 v(rdy)=1.2 v(rdy_vs)={vstore} v(hold)=0 v(VDD)=1.2 v(VS)={vstore}

.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-15 klu
.csparam tstart={tstart}
.control
save v(pulse) i(vsense)
tran 5n 100u 0 10n
if time[length(time) - 1] < 99.9u
  echo "model_pulse: transient stopped early"
  quit 1
end

* one pulse from the START edge; the highest PULSE level after it shows a repeat, idle from 90 us
let t_rise = -1
let t_fall = -1
meas tran t_rise when v(pulse)=0.6 rise=1 td=tstart
meas tran t_fall when v(pulse)=0.6 fall=1 td=tstart
if t_rise < 0 or t_fall < 0
  echo "model_pulse: no whole pulse after START"
  quit 1
end
let t_after = t_fall + 0.1u
let repeat_v = -1
meas tran repeat_v max v(pulse) from=t_after to=90u
if repeat_v < 0
  echo "model_pulse: no PULSE level after the pulse"
  quit 1
end
meas tran i_idle avg i(vsense) from=90u to=100u
let t_pulse_us = (t_fall - t_rise) * 1e6
let iq_na = i_idle * 1e9
echo "t_pulse_us = $&t_pulse_us"
echo "iq_na = $&iq_na"
echo "repeat_v = $&repeat_v"
.endc
.end

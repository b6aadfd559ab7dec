gustharvest controller and pulse generator hand-shake on transistors
vsupply VDD 0 dc {vdd}
vref vref_src 0 dc 0.6
rref vref_src vref 10k

* RDY, ZP and ZN with 1 ns edges through 1 kOhm
* ZN takes its level 10 us after RDY, as from a detector enabled mid-slope, and rises again 1.4 us after the
* entry while ZP is still high, as the pins jump at the hand-over. At 110 us ZP rises while ZN is high. At
* 188 us ZN rises a second time after its own flip, with ZP low, as when the slope dips below the detector's
* offset right after a flip. The second RDY comes with ZN already high.
vrdy rdysrc 0 pwl(0 0 20u 0 20.001u {vdd} 200u {vdd} 200.001u 0 300u 0 300.001u {vdd} 500u {vdd} 500.001u 0)
vzp zpsrc 0 pwl(0 0 40u 0 40.001u {vdd} 60u {vdd} 60.001u 0 95u 0 95.001u {vdd} 97u {vdd} 97.001u 0
+ 110u 0 110.001u {vdd} 113u {vdd} 113.001u 0 150u 0 150.001u {vdd} 154u {vdd} 154.001u 0
+ 195u 0 195.001u {vdd} 197u {vdd} 197.001u 0 340u 0 340.001u {vdd} 360u {vdd} 360.001u 0)
vzn znsrc 0 pwl(0 0 30u 0 30.001u {vdd} 38u {vdd} 38.001u 0 41.4u 0 41.401u {vdd} 45u {vdd} 45.001u 0
+ 90u 0 90.001u {vdd} 93u {vdd} 93.001u 0 98u 0 98.001u {vdd} 112u {vdd} 112.001u 0
+ 188u 0 188.001u {vdd} 190u {vdd} 190.001u 0 280u 0 280.001u {vdd} 320u {vdd} 320.001u 0
+ 380u 0 380.001u {vdd} 400u {vdd} 400.001u 0)
rrdy rdysrc RDY 1k
rzp zpsrc ZP 1k
rzn znsrc zn_sched 1k

* A detector edge that follows the end of the second pulse by about 10 ns, so that START rises while
* the pulse generator is still recovering. The window keeps it to that one pulse at every corner.
vwin winsrc 0 pwl(0 0 155u 0 155.001u {vdd} 168u {vdd} 168.001u 0)
rwin winsrc window 1k
rlag DONE done_late 100k
clag done_late 0 100f
xzn ZN done_late window zn_sched VDD 0 sg13g2_a21o_1

* ngspice accepts a latch flip inside one long step without rejecting it, and after such a step a
* flip-flop once came out set. Breakpoints keep the steps short where the pulses start and end, the ends
* over their spread at code 0 (10.6 to 16.2 us, corners and crossings), and at every other detector edge
* that clocks a flip-flop out of reset.
* A trigger clears its enable within 0.3 ns of its clock edge. With 2 ns breakpoints the deck stopped with
* "timestep too small" 0.3 to 0.5 ns into such an edge (fast at 90 us, tt at 150 us), so the windows at
* source edges step every 0.5 ns and open 20 ns before the edge.
.param fine=8n
.param edge=2n
.param lead=20n
vfine1 fine1 0 pulse(0 1 {30u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine2 fine2 0 pulse(0 1 {40u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine3 fine3 0 pulse(0 1 {41.4u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine4 fine4 0 pulse(0 1 {90u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine5 fine5 0 pulse(0 1 99.5u 2n 2n 2n {fine} {floor(8u/fine)})
vfine6 fine6 0 pulse(0 1 {110u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine7 fine7 0 pulse(0 1 {150u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine8 fine8 0 pulse(0 1 159.5u 2n 2n 2n {fine} {floor(9u/fine)})
vfine9 fine9 0 pulse(0 1 170u 2n 2n 2n {fine} {floor(15u/fine)})
vfine10 fine10 0 pulse(0 1 {188u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine11 fine11 0 pulse(0 1 {195u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine12 fine12 0 pulse(0 1 {200u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine13 fine13 0 pulse(0 1 {340u-lead} 0.5n 0.5n 0.5n {edge} 64)
vfine14 fine14 0 pulse(0 1 {380u-lead} 0.5n 0.5n 0.5n {edge} 64)
rfine1 fine1 0 1meg
rfine2 fine2 0 1meg
rfine3 fine3 0 1meg
rfine4 fine4 0 1meg
rfine5 fine5 0 1meg
rfine6 fine6 0 1meg
rfine7 fine7 0 1meg
rfine8 fine8 0 1meg
rfine9 fine9 0 1meg
rfine10 fine10 0 1meg
rfine11 fine11 0 1meg
rfine12 fine12 0 1meg
rfine13 fine13 0 1meg
rfine14 fine14 0 1meg

xctrl RDY ZP ZN DONE START MODE2 LINKOFF VDD 0 ctrl
xpg START 0 0 0 VDD 0 vref RDY MODE2 PULSE DONE gh_pulsegen

* wire loads and the next stages' inputs
cstart START 0 10f
cdone DONE 0 10f
cmode MODE2 0 20f
clink LINKOFF 0 20f
cpulse PULSE 0 20f

* wake with every flip-flop and the one-shot's latch set, as a cold start may leave them; the flip-flops
* are named as in spice/ctrl.spice, and the first check below stops the deck if the names move
.ic v(xctrl.x11.net5)={vdd} v(xctrl.x11.net1)=0 v(xctrl.x12.net5)={vdd} v(xctrl.x12.net1)=0
.ic v(xctrl.x13.net5)={vdd} v(xctrl.x13.net1)=0 v(xctrl.x14.net5)={vdd} v(xctrl.x14.net1)=0
.ic v(xctrl.x15.net5)={vdd} v(xctrl.x15.net1)=0 v(xctrl.x16.net5)={vdd} v(xctrl.x16.net1)=0
.ic v(xpg.q)={vdd} v(xpg.qb)=0
.option method=gear reltol=1e-4
.csparam vdd={vdd}
.save v(RDY) v(ZP) v(ZN) v(DONE) v(START) v(MODE2) v(LINKOFF) v(PULSE)

.control
tran 10n 600u 0 100n
let t_last = time[length(time)-1]
if t_last < 599.9u
  echo "ctrl: transient stopped early at $&t_last"
  quit 1
end

* wake: forced set, cleared while RDY is low
meas tran mode2_wake_v find v(mode2) at=0
meas tran start_wake_v find v(start) at=0
if mode2_wake_v < 0.9*vdd or start_wake_v < 0.9*vdd
  echo "ctrl: the wake state was not forced (MODE2 $&mode2_wake_v V, START $&start_wake_v V)"
  quit 1
end
let mode2_before_v = -1
let start_before_v = -1
let pulse_before_v = -1
meas tran mode2_before_v max v(mode2) from=0.1u to=19.9u
meas tran start_before_v max v(start) from=0.1u to=19.9u
meas tran pulse_before_v max v(pulse) from=0.1u to=19.9u
if mode2_before_v < 0 or start_before_v < 0 or pulse_before_v < 0
  echo "ctrl: no levels before RDY"
  quit 1
end

* edges of the sequence
let t_linkoff = -1
let t_mode2 = -1
let t_start1 = -1
let t_start_clear1 = -1
let t_pulse1 = -1
let t_end1 = -1
let t_pulse2 = -1
let t_end2 = -1
let t_start3 = -1
let t_pulse3 = -1
let t_end3 = -1
let t_pulse4 = -1
let t_end4 = -1
let t_mode2_fall = -1
let t_linkoff_fall = -1
let t_linkoff2 = -1
let t_mode2_second = -1
let t_mode2_fall2 = -1
let t_done1 = -1
let t_done3 = -1
meas tran t_linkoff when v(linkoff)=0.6 rise=1 td=1u
meas tran t_mode2 when v(mode2)=0.6 rise=1 td=1u
meas tran t_start1 when v(start)=0.6 rise=1 td=1u
meas tran t_start_clear1 when v(start)=0.6 fall=1 td=21u
meas tran t_pulse1 when v(pulse)=0.6 rise=1 td=1u
meas tran t_end1 when v(pulse)=0.6 fall=1 td=1u
meas tran t_pulse2 when v(pulse)=0.6 rise=2 td=1u
meas tran t_end2 when v(pulse)=0.6 fall=2 td=1u
meas tran t_start3 when v(start)=0.6 rise=3 td=1u
meas tran t_pulse3 when v(pulse)=0.6 rise=3 td=1u
meas tran t_end3 when v(pulse)=0.6 fall=3 td=1u
meas tran t_pulse4 when v(pulse)=0.6 rise=4 td=1u
meas tran t_end4 when v(pulse)=0.6 fall=4 td=1u
meas tran t_mode2_fall when v(mode2)=0.6 fall=1 td=1u
meas tran t_linkoff_fall when v(linkoff)=0.6 fall=1 td=1u
meas tran t_linkoff2 when v(linkoff)=0.6 rise=2 td=1u
meas tran t_mode2_second when v(mode2)=0.6 rise=2 td=1u
meas tran t_mode2_fall2 when v(mode2)=0.6 fall=2 td=1u
meas tran t_done1 when v(done)=0.6 rise=1 td=91u
meas tran t_done3 when v(done)=0.6 rise=1 td=170u
if t_linkoff < 0 or t_mode2 < 0 or t_start1 < 0 or t_start_clear1 < 0 or t_pulse1 < 0 or t_end1 < 0
  echo "ctrl: an edge of the first pulse is missing"
  quit 1
end
if t_pulse2 < 0 or t_end2 < 0 or t_start3 < 0 or t_pulse3 < 0 or t_end3 < 0 or t_pulse4 < 0 or t_end4 < 0
  echo "ctrl: an edge of the later pulses is missing"
  quit 1
end
if t_mode2_fall < 0 or t_linkoff_fall < 0 or t_linkoff2 < 0 or t_mode2_second < 0 or t_mode2_fall2 < 0
  echo "ctrl: an edge of the mode sequence is missing"
  quit 1
end
if t_done1 < 0 or t_done1 > 109.9u
  echo "ctrl: DONE had not returned before the ZP edge at 110 us"
  quit 1
end
if t_done3 < 0 or t_done3 > 187.9u
  echo "ctrl: DONE had not returned before the second ZN edge at 188 us"
  quit 1
end

* levels between the edges
let mode2_first_v = -1
let start_entry_v = -1
let start_common_v = -1
let start_second_v = -1
let mode2_second_first_v = -1
meas tran mode2_first_v max v(mode2) from=20.1u to=39.9u
meas tran start_entry_v max v(start) from=39.9u to=89.9u
meas tran start_common_v max v(start) from=109.9u to=149.9u
meas tran start_second_v max v(start) from=187.9u to=194.9u
meas tran mode2_second_first_v max v(mode2) from=300.1u to=379.9u
if mode2_first_v < 0 or start_entry_v < 0 or start_common_v < 0 or start_second_v < 0 or mode2_second_first_v < 0
  echo "ctrl: no levels between the edges"
  quit 1
end
let pulse_after_v = -1
meas tran pulse_after_v max v(pulse) from=200.1u to=600u
if pulse_after_v < 0
  echo "ctrl: no PULSE level after the cut"
  quit 1
end

* the fine-step windows must hold every pulse end
if t_end1 < 99.5u or t_end1 > 107.5u or t_end2 < 159.5u or t_pulse3 > 168.5u or t_end3 < 170u or t_end3 > 185u
  echo "ctrl: a pulse ended outside its fine-step window"
  quit 1
end

* checks; a missing edge has already stopped the deck
let errors = 0
if mode2_before_v > 0.1*vdd or start_before_v > 0.1*vdd or pulse_before_v > 0.1*vdd
  echo "ctrl: MODE2, START or PULSE high while RDY was low"
  let errors = errors + 1
end
if abs(t_linkoff - 20u) > 0.1u
  echo "ctrl: LINKOFF did not follow RDY"
  let errors = errors + 1
end
if mode2_first_v > 0.1*vdd
  echo "ctrl: MODE2 rose on the ZN level taken after RDY"
  let errors = errors + 1
end
if abs(t_mode2 - 40u) > 0.1u
  echo "ctrl: MODE2 did not rise on the first ZP edge after a ZN edge"
  let errors = errors + 1
end
if start_entry_v > 0.1*vdd
  echo "ctrl: START at the entry or on the ZN edge while ZP was high"
  let errors = errors + 1
end
if abs(t_start1 - 90u) > 0.1u or abs(t_pulse1 - 90u) > 0.2u
  echo "ctrl: no START and pulse on the ZN edge"
  let errors = errors + 1
end
if t_start_clear1 - t_start1 > 0.1u
  echo "ctrl: START was not cleared by the start of the pulse"
  let errors = errors + 1
end
if start_common_v > 0.1*vdd
  echo "ctrl: START on the ZP edge while ZN was high"
  let errors = errors + 1
end
if abs(t_pulse2 - 150u) > 0.2u
  echo "ctrl: an edge during the first pulse was not blanked, or the next edge gave no pulse"
  let errors = errors + 1
end
let start3_lag_ns = (t_start3 - t_end2)*1e9
let refire_ns = (t_pulse3 - t_end2)*1e9
let width1_us = (t_end1 - t_pulse1)*1e6
let width3_us = (t_end3 - t_pulse3)*1e6
let width3_err_pct = 100*(width3_us - width1_us)/width1_us
if start3_lag_ns < 0 or start3_lag_ns > 100
  echo "ctrl: START did not arrive while DONE recovered ($&start3_lag_ns ns after the end)"
  let errors = errors + 1
end
if refire_ns > 1000 or abs(width3_err_pct) > 1
  echo "ctrl: the START that arrived during the recovery got no full pulse"
  let errors = errors + 1
end
if start_second_v > 0.1*vdd
  echo "ctrl: START on the second ZN edge after a ZN flip"
  let errors = errors + 1
end
if abs(t_pulse4 - 195u) > 0.2u
  echo "ctrl: no pulse on the ZP edge before the RDY cut"
  let errors = errors + 1
end
if t_end4 - 200u > 50n or t_mode2_fall - 200u > 50n
  echo "ctrl: the pulse or MODE2 did not end with RDY"
  let errors = errors + 1
end
if t_linkoff_fall < t_mode2_fall
  echo "ctrl: LINKOFF fell before MODE2"
  let errors = errors + 1
end
if pulse_after_v > 0.1*vdd
  echo "ctrl: a pulse came after the RDY cut"
  let errors = errors + 1
end
if mode2_second_first_v > 0.1*vdd
  echo "ctrl: MODE2 rose on the first edge after the second RDY, with ZN high at RDY"
  let errors = errors + 1
end
if abs(t_linkoff2 - 300u) > 0.1u or abs(t_mode2_second - 380u) > 0.1u or abs(t_mode2_fall2 - 500u) > 0.1u
  echo "ctrl: the second mode sequence is wrong"
  let errors = errors + 1
end

let mode2_cut_ns = (t_mode2_fall - 200u)*1e9
let pulse_cut_ns = (t_end4 - 200u)*1e9
let linkoff_lag_ps = (t_linkoff_fall - t_mode2_fall)*1e12
echo "sequence_errors = $&errors"
echo "mode2_cut_ns = $&mode2_cut_ns"
echo "pulse_cut_ns = $&pulse_cut_ns"
echo "linkoff_lag_ps = $&linkoff_lag_ps"
echo "start3_lag_ns = $&start3_lag_ns"
echo "refire_ns = $&refire_ns"
echo "width1_us = $&width1_us"
echo "width3_err_pct = $&width3_err_pct"
.endc
.end

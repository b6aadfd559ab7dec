gustharvest zero-crossing detector, differential waveform then common-mode motion
.param vstore=2.5 voc=2 vdd=1.2 ibias=19n
.param freq=200 cp=40n

* supplies through their source resistance, VDD after VS as the LDO gives it
vstore store 0 pwl(0 0 50u {vstore})
rstore store vs 10
vsupply supply 0 pwl(0 0 100u 0 150u {vdd})
rsupply supply vdd 10

* IBIAS sink
* The reference's output is an hv NMOS mirror (W/L 1.5u/16u), so the same device fed from a bench current
* gives the detector's diode the reference's compliance and output resistance. The reference's own spread
* is judged in its own benches, and the current here is the middle of its 18 to 20 nA.
iref 0 bias_gate {ibias}
xbias_diode bias_gate bias_gate 0 0 sg13_hv_nmos w=1.5u l=16u ng=1 m=1
xbias_sink ibias bias_gate 0 0 sg13_hv_nmos w=1.5u l=16u ng=1 m=1
xwire_ibias ibias 0 cparasitic c=15f

* EN as Rdy in the storage domain, from the level shifter, dropped again for the last segment
venable enable 0 pwl(0 0 300u 0 300.1u {vstore} 62m {vstore} 62.0001m 0)
renable enable en 1k
xwire_en en 0 cparasitic c=20f

* transducer: two antiphase sources behind C_P for six periods from 7 ms, common-mode motion from 38 ms,
* and two more periods from 62.5 ms with EN low
* Each burst is a source pair, the second starting a whole number of periods later in opposite phase, so that
* VP - VN stops at a zero crossing and stays constant until the next burst. The first period settles the pins
* on their clamps, and the rows read the five after it.
vcommon common 0 pwl(0 0 40m 0 40.2m 1 41m 1 41.2m 0 42m 0 52m 0.1 62m 0)
vdrivep drivep common sin(0 {voc/2} {freq} 7m)
vstopp stopp drivep sin(0 {-voc/2} {freq} 37m)
vagainp againp stopp sin(0 {voc/2} {freq} 62.5m)
vendp sourcep againp sin(0 {-voc/2} {freq} 72.5m)
vdriven driven common sin(0 {-voc/2} {freq} 7m)
vstopn stopn driven sin(0 {voc/2} {freq} 37m)
vagainn againn stopn sin(0 {-voc/2} {freq} 62.5m)
vendn sourcen againn sin(0 {voc/2} {freq} 72.5m)
cpiezop sourcep vp {cp}
cpiezon sourcen vn {cp}

* clamps shaped like the bridge diodes, from their own copy of the storage so that i_q is the detector's
vbridge bridge_store 0 pwl(0 0 50u {vstore})
rbridge bridge_store bridge 10
xlowp 0 0 vp 0 sg13_hv_nmos w=1350u l=0.45u ng=150 m=1
xhighp bridge bridge vp bridge sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
xlown 0 0 vn 0 sg13_hv_nmos w=1350u l=0.45u ng=150 m=1
xhighn bridge bridge vn bridge sg13_hv_pmos w=1200u l=0.4u ng=120 m=1

xdut vp vn vs vdd 0 ibias zp zn en gh_zcd

* each output drives its wire and two gate inputs in the controller (an OR and a flip-flop clock)
xwire_zp zp 0 cparasitic c=10f
xwire_zn zn 0 cparasitic c=10f
xloadp1 loadp1 zp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadn1 loadp1 zp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xloadp2 loadp2 zp vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadn2 loadp2 zp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xloadp3 loadn1 zn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadn3 loadn1 zn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
xloadp4 loadn2 zn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
xloadn4 loadn2 zn 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1

* short steps where the detector decides
* Breakpoints every 2.5 us keep the step at about 1 us over EN's edges and from 120 us before each turn of
* VP - VN (the start of the burst and every peak) to 230 us after it, and to 450 us after the stop, where the
* outputs switch through high-gain stages. With 2 us steps there one of twenty mismatch runs stopped with NaN
* from PSP (no voltage limiting in ngspice). The outputs switch up to 160 us after a peak, up to 70 us before
* it where the clamps flatten the peak (fast and hot, storage at 1.4 V), and 230 us after the stop. Each train
* has equal rise, width and fall, because ngspice 45 sets no breakpoint after the first pulse of a train with
* zero width.
.param fine_gap=2.5u fine_count=47
vfine_en_on fine1 0 pulse(0 1 250u {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_start fine2 fine1 pulse(0 1 {7m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak1 fine3 fine2 pulse(0 1 {8.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak2 fine4 fine3 pulse(0 1 {10.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak3 fine5 fine4 pulse(0 1 {13.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak4 fine6 fine5 pulse(0 1 {15.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak5 fine7 fine6 pulse(0 1 {18.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak6 fine8 fine7 pulse(0 1 {20.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak7 fine9 fine8 pulse(0 1 {23.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak8 fine10 fine9 pulse(0 1 {25.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak9 fine11 fine10 pulse(0 1 {28.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak10 fine12 fine11 pulse(0 1 {30.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak11 fine13 fine12 pulse(0 1 {33.25m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_peak12 fine14 fine13 pulse(0 1 {35.75m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_stop fine15 fine14 pulse(0 1 {37m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count + 30})
vfine_en_off fine16 fine15 pulse(0 1 {62m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
rfine fine16 0 1meg

.option method=gear
.control
save v(vp) v(vn) v(zp) v(zn) v(vdd) i(vstore)

tran 1u 73m 0 20u
if time[length(time) - 1] < 72.9m
  echo "zcd: transient stopped early"
  quit 1
end

* windows: rest 1 to 2 ms, five periods from 12 to 37 ms, common mode 38 to 62 ms, EN low 62 to 73 ms
let n = length(time)
let later = time[1,n-1]
let diff = v(vp) - v(vn)
let zp_high = v(zp) gt v(vdd) / 2
let zn_high = v(zn) gt v(vdd) / 2
let zp_rise = (zp_high[1,n-1] - zp_high[0,n-2]) gt 0
let zn_rise = (zn_high[1,n-1] - zn_high[0,n-2]) gt 0
let rest = (later ge 1m) * (later le 2m)
let waveform = (later ge 12m) * (later le 37m)
let common = (later ge 38m) * (later le 62m)
let disabled = (later ge 62m) * (later le 73m)
let zp_edges_rest = mean(zp_rise * rest) * length(later)
let zn_edges_rest = mean(zn_rise * rest) * length(later)
let zp_edges = mean(zp_rise * waveform) * length(later)
let zn_edges = mean(zn_rise * waveform) * length(later)
let zp_edges_common = mean(zp_rise * common) * length(later)
let zn_edges_common = mean(zn_rise * common) * length(later)
let edges_disabled = mean((zp_rise + zn_rise) * disabled) * length(later)

* rest: both outputs low at 2 ms and the draw from VS
let supply_level = -1
meas tran supply_level find v(vdd) at=2m
if supply_level < 0
  echo "zcd: no VDD level at 2 ms"
  quit 1
end
let half = supply_level / 2
let zp_rest = 1e9
let zn_rest = 1e9
let i_rest = 1e9
meas tran zp_rest find v(zp) at=2m
meas tran zn_rest find v(zn) at=2m
meas tran i_rest avg i(vstore) from=1m to=2m
if (zp_rest > 1e8) | (zn_rest > 1e8) | (i_rest > 1e8)
  echo "zcd: a rest measure failed"
  quit 1
end
let rest_high = (zp_rest gt half) + (zn_rest gt half)
let i_q_na = -1e9 * i_rest

* draw from VS while held off, as below Rdy
let i_off = 1e9
meas tran i_off avg i(vstore) from=64m to=72m
if i_off > 1e8
  echo "zcd: the held-off draw was not measured"
  quit 1
end
let i_off_na = -1e9 * i_off

* loss from each peak of |VP - VN| to the edge that follows it
let trip_loss_mv = -1
let index = 1
while index <= zp_edges
  let edge = -1
  let peak = -1e9
  let at_edge = 1e9
  meas tran edge when v(zp)=$&half rise=$&index from=12m to=37m
  if edge < 0
    echo "zcd: ZP edge $&index not found"
    quit 1
  end
  let before = edge - 1.5m
  meas tran peak max diff from=$&before to=$&edge
  meas tran at_edge find diff at=$&edge
  if (peak < -1e8) | (at_edge > 1e8)
    echo "zcd: peak before ZP edge $&index not found"
    quit 1
  end
  let loss = 1e3 * (peak - at_edge)
  if loss > trip_loss_mv
    let trip_loss_mv = loss
  end
  let index = index + 1
end
let index = 1
while index <= zn_edges
  let edge = -1
  let peak = 1e9
  let at_edge = -1e9
  meas tran edge when v(zn)=$&half rise=$&index from=12m to=37m
  if edge < 0
    echo "zcd: ZN edge $&index not found"
    quit 1
  end
  let before = edge - 1.5m
  meas tran peak min diff from=$&before to=$&edge
  meas tran at_edge find diff at=$&edge
  if (peak > 1e8) | (at_edge < -1e8)
    echo "zcd: peak before ZN edge $&index not found"
    quit 1
  end
  let loss = 1e3 * (at_edge - peak)
  if loss > trip_loss_mv
    let trip_loss_mv = loss
  end
  let index = index + 1
end
if trip_loss_mv < 0
  echo "zcd: no edge on the waveform, so no trip loss"
  quit 1
end

echo "zp_edges = $&zp_edges"
echo "zn_edges = $&zn_edges"
echo "zp_edges_common = $&zp_edges_common"
echo "zn_edges_common = $&zn_edges_common"
echo "zp_edges_rest = $&zp_edges_rest"
echo "zn_edges_rest = $&zn_edges_rest"
echo "edges_disabled = $&edges_disabled"
echo "rest_high = $&rest_high"
echo "trip_loss_mv = $&trip_loss_mv"
echo "i_q_na = $&i_q_na"
echo "i_off_na = $&i_off_na"
.endc
.end

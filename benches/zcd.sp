gustharvest zero-crossing detector, free and flipped waveforms then common-mode motion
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

* transducer: two antiphase sources, each behind 2 C_P so that the pair is V_OC behind C_P, for seven periods
* from 2 ms, common-mode motion from 38 ms, and two more periods from 62.5 ms with EN low
* Until the first flip at 8.45 ms the amplitude (V_OC = 2 V) is below VS + 2 V_D, so the pins stay off their
* high clamps, and each side must trip on the turn of its own pin (at 5.75 ms for VN and 8.25 ms for VP). The
* turn at 3.25 ms is not read, because a side that trips as the drive starts holds the other side's slope path
* for about 1 ms.
* Each burst is a source pair, the second starting a whole number of periods later in opposite phase, so the
* drive stops at a zero crossing of VP - VN and stays constant until the next burst.
vcommon common 0 pwl(0 0 40m 0 40.2m 1 41m 1 41.2m 0 42m 0 52m 0.1 62m 0)
vdrivep drivep flipp sin(0 {voc/2} {freq} 2m)
vstopp stopp drivep sin(0 {-voc/2} {freq} 37m)
vagainp againp stopp sin(0 {voc/2} {freq} 62.5m)
vendp sourcep againp sin(0 {-voc/2} {freq} 72.5m)
vdriven driven flipn sin(0 {-voc/2} {freq} 2m)
vstopn stopn driven sin(0 {voc/2} {freq} 37m)
vagainn againn stopn sin(0 {-voc/2} {freq} 62.5m)
vendn sourcen againn sin(0 {voc/2} {freq} 72.5m)
cpiezop sourcep vp {2*cp}
cpiezon sourcen vn {2*cp}

* flips
* A flip is a step of each pin's source over 20 us, as long as the SSHI switch takes, by 0.8 of the
* clamp-to-clamp span so that both clamps conduct in every half period as they do with flipping. It comes
* 100 us after each turn of the drive (the transducer current's zero), so the detector must trip on the clamp
* current's own decay before it. The first comes 200 us after its turn instead, after the trip off the clamp. The P flip for the turn at 23.25 ms and the N flip for 30.75 ms come 330 us
* early instead, as a detector that trips early would make them, so the current runs on after them. At
* 37.3 ms both pins are parked near (VS - 1)/2, where the common-mode motion reaches neither clamp, and the
* flips go on while EN is low.
.param dflip={0.8 * (vstore + 0.8)} ramp=20u
vflipp flipp common pwl(0 0 8.45m 0 {8.45m + ramp} {-dflip} 10.85m {-dflip} {10.85m + ramp} 0 13.35m 0
+ {13.35m + ramp} {-dflip} 15.85m {-dflip} {15.85m + ramp} 0 18.35m 0 {18.35m + ramp} {-dflip}
+ 20.85m {-dflip} {20.85m + ramp} 0 22.92m 0 {22.92m + ramp} {-dflip} 25.85m {-dflip}
+ {25.85m + ramp} 0 28.35m 0 {28.35m + ramp} {-dflip} 30.42m {-dflip} {30.42m + ramp} 0 33.35m 0
+ {33.35m + ramp} {-dflip} 35.85m {-dflip} {35.85m + ramp} 0 37.3m 0
+ {37.3m + ramp} {-vstore/2 - 0.8} 63.75m {-vstore/2 - 0.8}
+ {63.75m + ramp} {-vstore/2 - 0.8 - dflip} 66.25m {-vstore/2 - 0.8 - dflip}
+ {66.25m + ramp} {-vstore/2 - 0.8} 68.75m {-vstore/2 - 0.8}
+ {68.75m + ramp} {-vstore/2 - 0.8 - dflip} 71.25m {-vstore/2 - 0.8 - dflip}
+ {71.25m + ramp} {-vstore/2 - 0.8})
vflipn flipn common pwl(0 0 8.45m 0 {8.45m + ramp} {dflip} 10.85m {dflip} {10.85m + ramp} 0 13.35m 0
+ {13.35m + ramp} {dflip} 15.85m {dflip} {15.85m + ramp} 0 18.35m 0 {18.35m + ramp} {dflip}
+ 20.85m {dflip} {20.85m + ramp} 0 22.92m 0 {22.92m + ramp} {dflip} 25.85m {dflip} {25.85m + ramp} 0
+ 28.35m 0 {28.35m + ramp} {dflip} 30.42m {dflip} {30.42m + ramp} 0 33.35m 0 {33.35m + ramp} {dflip}
+ 35.85m {dflip} {35.85m + ramp} 0 37.3m 0 {37.3m + ramp} {vstore/2 - 0.15} 63.75m {vstore/2 - 0.15}
+ {63.75m + ramp} {vstore/2 - 0.15 + dflip} 66.25m {vstore/2 - 0.15 + dflip}
+ {66.25m + ramp} {vstore/2 - 0.15} 68.75m {vstore/2 - 0.15}
+ {68.75m + ramp} {vstore/2 - 0.15 + dflip} 71.25m {vstore/2 - 0.15 + dflip}
+ {71.25m + ramp} {vstore/2 - 0.15})

* clamps shaped like the bridge diodes, from their own copy of the storage so that i_q is the detector's
* The 0 V sources read the current of each high clamp.
vbridge bridge_store 0 pwl(0 0 50u {vstore})
rbridge bridge_store bridge 10
xlowp 0 0 vp 0 sg13_hv_nmos w=1350u l=0.45u ng=150 m=1
xhighp bridge bridge clamp_p bridge sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
vclamp_p vp clamp_p 0
xlown 0 0 vn 0 sg13_hv_nmos w=1350u l=0.45u ng=150 m=1
xhighn bridge bridge clamp_n bridge sg13_hv_pmos w=1200u l=0.4u ng=120 m=1
vclamp_n vn clamp_n 0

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
* Breakpoints every 2.5 us keep the step at about 1 us over EN's edges, the start of the drive and from 400 us
* before each turn of the drive (and each early flip) to 240 us after it, where an output rises and falls again,
* and to 850 us after the stop, where the parking of the pins moves both slope paths. The comparator of a pin on
* its clamp rises with the droop from about 300 us before the turn, and at slow and in two mismatch samples at
* tt ngspice stopped there in 20 us steps. Breakpoints every 1 us cover each trip, from 30 us before a turn to 30 us after it (from 10 us before an
* early flip to 50 us after it), and each start of conduction, which comes 0.71 to 0.78 ms after a
* flip and 1.26 to 1.33 ms after an early one at the three corners. A side arms there through three gain
* stages as its clamp current rises, and with steps of 2.5 to 5 us ngspice stopped at one such start at tt.
* Each train has equal rise, width and fall, because ngspice 45 sets no breakpoint after the first pulse of a
* train with zero width.
.param fine_gap=2.5u fine_count=85 trip_gap=1u arm_gap=1u
vfine_en_on fine1 0 pulse(0 1 250u {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {47})
vfine_3_25m fine2a fine1 pulse(0 1 {3.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_5_75m fine2b fine2a pulse(0 1 {5.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vfine_start fine2 fine2b pulse(0 1 {2m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {47})
vfine_8_25m fine3 fine2 pulse(0 1 {8.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_8_25m fine4 fine3 pulse(0 1 {8.25m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_8_25m fine5 fine4 pulse(0 1 {8.45m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_10_75m fine6 fine5 pulse(0 1 {10.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_10_75m fine7 fine6 pulse(0 1 {10.75m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_10_75m fine8 fine7 pulse(0 1 {10.85m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_13_25m fine9 fine8 pulse(0 1 {13.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_13_25m fine10 fine9 pulse(0 1 {13.25m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_13_25m fine11 fine10 pulse(0 1 {13.35m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_15_75m fine12 fine11 pulse(0 1 {15.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_15_75m fine13 fine12 pulse(0 1 {15.75m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_15_75m fine14 fine13 pulse(0 1 {15.85m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_18_25m fine15 fine14 pulse(0 1 {18.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_18_25m fine16 fine15 pulse(0 1 {18.25m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_18_25m fine17 fine16 pulse(0 1 {18.35m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_20_75m fine18 fine17 pulse(0 1 {20.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_20_75m fine19 fine18 pulse(0 1 {20.75m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_20_75m fine20 fine19 pulse(0 1 {20.85m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_22_92m fine21 fine20 pulse(0 1 {22.92m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_22_92m fine22 fine21 pulse(0 1 {22.92m - 10u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_22_92m fine23 fine22 pulse(0 1 {22.92m + 1.19m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_25_75m fine24 fine23 pulse(0 1 {25.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_25_75m fine25 fine24 pulse(0 1 {25.75m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_25_75m fine26 fine25 pulse(0 1 {25.85m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_28_25m fine27 fine26 pulse(0 1 {28.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_28_25m fine28 fine27 pulse(0 1 {28.25m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_28_25m fine29 fine28 pulse(0 1 {28.35m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_30_42m fine30 fine29 pulse(0 1 {30.42m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_30_42m fine31 fine30 pulse(0 1 {30.42m - 10u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_30_42m fine32 fine31 pulse(0 1 {30.42m + 1.19m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_33_25m fine33 fine32 pulse(0 1 {33.25m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_33_25m fine34 fine33 pulse(0 1 {33.25m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_33_25m fine35 fine34 pulse(0 1 {33.35m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_35_75m fine36 fine35 pulse(0 1 {35.75m - 400u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {fine_count})
vtrip_35_75m fine37 fine36 pulse(0 1 {35.75m - 30u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
varm_35_75m fine38 fine37 pulse(0 1 {35.85m + 0.64m} {arm_gap} {arm_gap} {arm_gap} {3*arm_gap} {60})
vfine_stop fine39 fine38 pulse(0 1 {37m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {130})
vtrip_park fine40 fine39 pulse(0 1 {37.3m - 10u} {trip_gap} {trip_gap} {trip_gap} {3*trip_gap} {20})
vfine_en_off fine41 fine40 pulse(0 1 {62m - 120u} {fine_gap} {fine_gap} {fine_gap} {3*fine_gap} {47})
rfine fine41 0 1meg

.option method=gear
.control
save v(vp) v(vn) v(zp) v(zn) v(vdd) v(vs) v(flipp) v(flipn) i(vstore) i(vclamp_p) i(vclamp_n)
+ v(xdut.conduct_p) v(xdut.quiet_p) v(xdut.armed_p) v(xdut.idle_p)
+ v(xdut.conduct_n) v(xdut.quiet_n) v(xdut.armed_n) v(xdut.idle_n)
+ v(xdut.cmp_p) v(xdut.free_p) v(xdut.cmp_n) v(xdut.free_n)

tran 1u 73m 0 20u
if time[length(time) - 1] < 72.9m
  echo "zcd: transient stopped early"
  quit 1
end

* windows: enable 0.25 to 1 ms, rest 1 to 2 ms, free waveform 4.5 to 9.5 ms, five periods from 12 to 37 ms, common mode 38 to 62 ms, EN low 62 to 73 ms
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
let enabling = (later ge 250u) * (later lt 1m)
let zp_edges_rest = mean(zp_rise * rest) * length(later)
let zn_edges_rest = mean(zn_rise * rest) * length(later)
let zp_edges = mean(zp_rise * waveform) * length(later)
let zn_edges = mean(zn_rise * waveform) * length(later)
let zp_edges_common = mean(zp_rise * common) * length(later)
let zn_edges_common = mean(zn_rise * common) * length(later)
let edges_disabled = mean((zp_rise + zn_rise) * disabled) * length(later)
let edges_enable = mean((zp_rise + zn_rise) * enabling) * length(later)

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

* trip timing and loss against the end of each conduction
* The clamp current has no zero crossing of its own. At the transducer current's zero (a turn of the drive,
* every 2.5 ms from 8.25 ms) C_P still discharges through the clamp at about 13 uA, and the clamp current
* takes some 200 us more to fall to 1 uA. Each edge is therefore timed from the nearest turn, or from the end
* of the clamp current where a flip cut it before the turn (its fall through 10 nA, found within 1 ms of the
* edge). An edge with no such end tripped from a pin that was not on its clamp and is given 10 ms. The loss
* is the fall of |VP - VN| over the same time, with the bench's flip steps taken out.
let unflipped = v(vp) - v(vn) - v(flipp) + v(flipn)
let trip_lag_us = -1
let trip_loss_mv = -1e9
let side = 1
while side <= 2
  if side = 1
    let count = zp_edges
  else
    let count = zn_edges
  end
  let index = 1
  while index <= count
    let edge = -1
    let ended = -1
    let at_end = -1e9
    let at_edge = -1e9
    if side = 1
      meas tran edge when v(zp)=$&half rise=$&index from=12m to=37m
    else
      meas tran edge when v(zn)=$&half rise=$&index from=12m to=37m
    end
    if edge < 0
      echo "zcd: edge $&index of side $&side not found"
      quit 1
    end
    let start = edge - 1m
    let stop = edge + 1m
    if side = 1
      meas tran ended when i(vclamp_p)=10n fall=1 from=$&start to=$&stop
    else
      meas tran ended when i(vclamp_n)=10n fall=1 from=$&start to=$&stop
    end
    if ended < 0
      echo "zcd: no end of conduction within 1 ms of edge $&index of side $&side"
      let lag = 1e4
    else
      let turn = 8.25m + 2.5m * floor((edge - 8.25m) / 2.5m + 0.5)
      let reference = turn
      if ended < turn
        let reference = ended
      end
      let lag = 1e6 * abs(edge - reference)
      meas tran at_end find unflipped at=$&reference
      meas tran at_edge find unflipped at=$&edge
      if (at_end < -1e8) | (at_edge < -1e8)
        echo "zcd: VP - VN at edge $&index of side $&side not found"
        quit 1
      end
      if side = 1
        let loss = 1e3 * (at_end - at_edge)
      else
        let loss = 1e3 * (at_edge - at_end)
      end
      if loss > trip_loss_mv
        let trip_loss_mv = loss
      end
    end
    if lag > trip_lag_us
      let trip_lag_us = lag
    end
    let index = index + 1
  end
  let side = side + 1
end
if (trip_lag_us < 0) | (trip_loss_mv < -1e8)
  echo "zcd: no edge on the waveform, so no trip timing"
  quit 1
end
let conduction_lag_us = trip_lag_us

* trips off the clamp, each timed from the turn of the free drive (8.25 ms for ZP, 5.75 ms for ZN)
let slope_lag_us = -1
let side = 1
while side <= 2
  let edge = -1
  let at_turn = -1e9
  let at_edge = -1e9
  if side = 1
    let turn = 8.25m
    meas tran edge when v(zp)=$&half rise=1 from=7m to=8.45m
  else
    let turn = 5.75m
    meas tran edge when v(zn)=$&half rise=1 from=4.5m to=7m
  end
  if edge < 0
    echo "zcd: no trip of side $&side off the clamp"
    let lag = 1e4
  else
    let lag = 1e6 * abs(edge - turn)
    meas tran at_turn find unflipped at=$&turn
    meas tran at_edge find unflipped at=$&edge
    if (at_turn < -1e8) | (at_edge < -1e8)
      echo "zcd: VP - VN at the free trip of side $&side not found"
      quit 1
    end
    if side = 1
      let loss = 1e3 * (at_turn - at_edge)
    else
      let loss = 1e3 * (at_edge - at_turn)
    end
    if loss > trip_loss_mv
      let trip_loss_mv = loss
    end
  end
  if lag > slope_lag_us
    let slope_lag_us = lag
  end
  if lag > trip_lag_us
    let trip_lag_us = lag
  end
  let side = side + 1
end

* edges of either output in each half period, centred on the turns of the drive at 5.75 and 8.25 ms and from
* 13.25 to 35.75 ms
let edges_per_half_max = -1
let edges_per_half_min = 1e9
let centre = 5.75m
while centre < 9m
  let open = (later ge centre - 1.25m) * (later lt centre + 1.25m)
  let edges_here = mean((zp_rise + zn_rise) * open) * length(later)
  if edges_here > edges_per_half_max
    let edges_per_half_max = edges_here
  end
  if edges_here < edges_per_half_min
    let edges_per_half_min = edges_here
  end
  let centre = centre + 2.5m
end
let centre = 13.25m
while centre < 36m
  let open = (later ge centre - 1.25m) * (later lt centre + 1.25m)
  let edges_here = mean((zp_rise + zn_rise) * open) * length(later)
  if edges_here > edges_per_half_max
    let edges_per_half_max = edges_here
  end
  if edges_here < edges_per_half_min
    let edges_per_half_min = edges_here
  end
  let centre = centre + 2.5m
end

echo "zp_edges = $&zp_edges"
echo "zn_edges = $&zn_edges"
echo "zp_edges_common = $&zp_edges_common"
echo "zn_edges_common = $&zn_edges_common"
echo "zp_edges_rest = $&zp_edges_rest"
echo "zn_edges_rest = $&zn_edges_rest"
echo "edges_disabled = $&edges_disabled"
echo "edges_enable = $&edges_enable"
echo "rest_high = $&rest_high"
echo "trip_loss_mv = $&trip_loss_mv"
echo "trip_lag_us = $&trip_lag_us"
echo "slope_lag_us = $&slope_lag_us"
echo "conduction_lag_us = $&conduction_lag_us"
echo "edges_per_half_max = $&edges_per_half_max"
echo "edges_per_half_min = $&edges_per_half_min"
echo "i_q_na = $&i_q_na"
echo "i_off_na = $&i_off_na"
.endc
.end

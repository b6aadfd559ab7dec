gustharvest bridge and catch diodes in mode 2, drops at the model's currents
.param vstore=2.5 iconduct=64u icatchlow=1m icatchhigh=10m

* storage held through a real source impedance
vhold vsrc 0 {vstore}
rhold vsrc VS 10

* mode 2 levels, as the level shifters give them after Rdy
vmode mode_src 0 {vstore}
rmode2 mode_src MODE2 1k
rlinkoff mode_src LINKOFF 1k
rmode2_b MODE2_B 0 1k
rlinkoff_b LINKOFF_B 0 1k
xbridge VP VN X YB M R VS 0 MODE2 MODE2_B LINKOFF LINKOFF_B gh_bridge

* switch open, PULSE low through a gate's output resistance, VDD good so HOLD is low
vdd VDD 0 1.2
rpulse PULSE 0 2k
rhold_low hold 0 100k
xsshi LX VN PULSE VDD VS 0 hold gh_sshi

* conduction: the transducer's current into VP and out of VN, 10 to 60 us
* Each drop settles within a microsecond of the end of its ramp, so 10 us plateaus are ample.
iconduct VN VP pwl(0 0 10u 0 30u {iconduct} 40u {iconduct} 60u 0)

* release after a flip: the inductor's current out of LX into VN, through MCL and D4
icatch LX VN pwl(0 0 70u 0 90u {icatchlow} 100u {icatchlow} 120u {icatchhigh} 130u {icatchhigh})

* the pins at rest and the switch driver off, its bootstrap capacitor charged from VS
.ic v(VP)=0 v(VN)=0 v(LX)=0 v(VS)={vstore}
.ic v(xsshi.cs)=0 v(xsshi.g)=0 v(xsshi.ab)=0 v(xsshi.a)={vstore - 0.4} v(xsshi.bst)={vstore - 0.4}

* KLU factors the two extracted blocks' 7000 equations six times faster than the default solver, with the
* same drops to the microvolt.
.option method=gear klu
.control
save v(vp) v(vn) v(lx) v(vs) i(vhold)
* steps up to 1 us; the drops are read on the flat parts of each current step
* With 5 us the run stopped with 'timestep too small' where LX swings down as the catch current starts.
tran 0.2u 130u 0 1u
if time[length(time) - 1] < 129u
  echo "model_diode: transient stopped early"
  quit 1
end

let conduct_drop_v = -1
let catch_drop_low_v = -1
let catch_drop_high_v = -1
let conduct_sum = (v(vp) - v(vn) - v(vs)) / 2
let catch_sum = v(vn) - v(lx) - v(vs)
meas tran conduct_drop_v find conduct_sum at=38u
meas tran catch_drop_low_v find catch_sum at=98u
meas tran catch_drop_high_v find catch_sum at=128u

* a drop near zero means the current found a path other than the diodes
if conduct_drop_v < 0.1 or catch_drop_low_v < 0.2 or catch_drop_high_v < catch_drop_low_v
  echo "model_diode: drops $&conduct_drop_v, $&catch_drop_low_v and $&catch_drop_high_v V are not diode drops"
  quit 1
end
echo "conduct_drop_v = $&conduct_drop_v"
echo "catch_drop_low_v = $&catch_drop_low_v"
echo "catch_drop_high_v = $&catch_drop_high_v"
.endc
.end

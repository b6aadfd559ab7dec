gustharvest draw from storage just below Rdy, transducer still, storage on a slow ramp
.param code=4 t0=0 vup=1.45 rate=1

* transducer at rest
cpiezo VP VN 40n
rpiezo VP VN 100meg

* off-chip parts; storage up to vup in 20 ms, then a slow ramp through Rdy from a real source impedance
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
bhold vsrc 0 v={min(time + t0, 20m) * vup / 20m + max(time + t0 - 20m, 0) * rate}
rhold vsrc VS 1k
cstore VS 0 470n
cvdd VDD 0 100n
linductor VP lxl 1m
rinductor lxl LX 15.8

* the IP's own storage and supply pins through sense sources, so that its draw leaves out what charges C_DD
vsense_vs VS vs_pin 0
vsense_vdd vdd_pin VDD 0

* trim code, strapped on the board
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
rcode2_hi CODE2 VDD {bit2 > 0.5 ? 10k : 1e12}
rcode2_lo CODE2 0 {bit2 > 0.5 ? 1e12 : 10k}
rcode1_hi CODE1 VDD {bit1 > 0.5 ? 10k : 1e12}
rcode1_lo CODE1 0 {bit1 > 0.5 ? 1e12 : 10k}
rcode0_hi CODE0 VDD {bit0 > 0.5 ? 10k : 1e12}
rcode0_lo CODE0 0 {bit0 > 0.5 ? 1e12 : 10k}

xip VP VN LX X YB M R vs_pin vdd_pin 0 CODE2 CODE1 CODE0 RDY gh_top
.include $ROOT/spice/gh_top.spice

* The run ends where the Rdy comparator's decision node starts to rise, microseconds before RDY. The node is
* read only once the storage is past 1 V, because at 0 C Y follows VS to 0.2 V in the first milliseconds.
bdecide decide 0 v={v(vs) > 1 ? v(xip.xldo.y) : 0}
rdecide decide 0 1k

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) i(vsense_vs) i(vsense_vdd) v(xip.vref) v(xip.xldo.y)
stop when v(decide) > 0.15
tran 50u 0.5 0 50u

* the last millisecond before the decision
let t_end = time[length(time) - 1]
if t_end > 0.49
  echo "below_rdy: the Rdy comparator never started its decision"
  quit 1
end
let t_from = t_end - 1m
let draw = i(vsense_vs) - i(vsense_vdd)
let vref_v = -1
let rdy_v = 1e9
let i_below = 1e9
let vs_below = -1
meas tran vref_v find v(xip.vref) at=t_from
meas tran rdy_v max v(rdy) from=t_from to=t_end
meas tran i_below avg draw from=t_from to=t_end
meas tran vs_below avg v(vs) from=t_from to=t_end
if (vref_v < 0.55) | (rdy_v > 0.3) | (i_below > 1e8) | (vs_below < 0)
  echo "below_rdy: not the below-Rdy state (VREF $&vref_v V, RDY peak $&rdy_v V)"
  quit 1
end
let i_below_ua = 1e6 * i_below
echo "i_below_ua = $&i_below_ua"
echo "vs_below_v = $&vs_below"
let vdd_below_v = v(vdd)[length(time) - 1]
echo "vdd_below_v = $&vdd_below_v"
.endc
.end

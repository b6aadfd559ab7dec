gustharvest steady-state harvest into a held VS, whole IP
.param vstore=2.5 voc=2 code=4
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* transducer
itransducer VN VP sin(0 {ipeak} {freq})
cpiezo VP VN {cp}
rpiezo VP VN 100meg

* off-chip parts, storage held through a real source impedance and brought up from zero
* so that every latch takes its power-up state
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 pwl(0 0 100u {vstore})
rhold VS vsrc 10
cstore VS 0 470n
cvdd VDD 0 100n
linductor VP lxl 1m
rinductor lxl LX 15.8

* trim code, strapped on the board
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
rcode2_hi CODE2 VDD {bit2 > 0.5 ? 10k : 1e12}
rcode2_lo CODE2 0 {bit2 > 0.5 ? 1e12 : 10k}
rcode1_hi CODE1 VDD {bit1 > 0.5 ? 10k : 1e12}
rcode1_lo CODE1 0 {bit1 > 0.5 ? 1e12 : 10k}
rcode0_hi CODE0 VDD {bit0 > 0.5 ? 10k : 1e12}
rcode0_lo CODE0 0 {bit0 > 0.5 ? 1e12 : 10k}

xip VP VN LX X YB M R VS VDD 0 CODE2 CODE1 CODE0 RDY gh_top
.include $ROOT/spice/gh_top.spice

.option method=gear
.control
set filetype=ascii
save v(vs) i(vhold) v(vp) v(vn) v(lx) v(x) v(yb) v(m) v(r)
tran 20u 30m 0 20u uic
write cycle.raw v(vs) i(vhold)

* largest voltage across the power devices, pin to pin
let across = abs(v(vp) - v(vn))
meas tran across1 max across
let across = abs(v(lx) - v(vn))
meas tran across2 max across
let across = abs(v(vs) - v(vp))
meas tran across3 max across
let across = abs(v(vs) - v(vn))
meas tran across4 max across
let across = abs(v(lx))
meas tran across5 max across
let max_vds_v = across1
if across2 > max_vds_v
  let max_vds_v = across2
end
if across3 > max_vds_v
  let max_vds_v = across3
end
if across4 > max_vds_v
  let max_vds_v = across4
end
if across5 > max_vds_v
  let max_vds_v = across5
end
echo "max_vds_v = $&max_vds_v"
.endc
.end

gustharvest device voltages in mode 2 with VS held at 3.0 V, whole IP
.param vstore=3.0 voc=2 code=4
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
save v(vs) v(vp) v(vn) v(lx) v(x) v(yb) v(m) v(r) v(xip.xsshi.bst) v(xip.xsshi.cs) v(xip.xsshi.g) v(xip.xbridge.y) v(xip.xbridge.vneg) v(xip.xbridge.cs)
tran 20u 20m 0 20u uic

* largest voltage across each group of devices
* pins
let across = abs(v(vp) - v(vn))
meas tran stress1_v max across
* open switch, LX side
let across = abs(v(lx) - v(xip.xsshi.cs))
meas tran stress2_v max across
* open switch, VN side
let across = abs(v(vn) - v(xip.xsshi.cs))
meas tran stress3_v max across
* bootstrap to ground
let across = abs(v(xip.xsshi.bst))
meas tran stress4_v max across
* switch gate
let across = abs(v(xip.xsshi.g) - v(xip.xsshi.cs))
meas tran stress5_v max across
* bridge, VP side
let across = abs(v(vs) - v(vp))
meas tran stress6_v max across
* bridge, VN side
let across = abs(v(vs) - v(vn))
meas tran stress7_v max across
* K_C pair
let across = abs(v(yb) - v(xip.xbridge.y))
meas tran stress8_v max across
* VNEG clear device
let across = abs(v(vs) - v(xip.xbridge.vneg))
meas tran stress9_v max across
let max_vds_v = stress1_v
if stress2_v > max_vds_v
  let max_vds_v = stress2_v
end
if stress3_v > max_vds_v
  let max_vds_v = stress3_v
end
if stress4_v > max_vds_v
  let max_vds_v = stress4_v
end
if stress5_v > max_vds_v
  let max_vds_v = stress5_v
end
if stress6_v > max_vds_v
  let max_vds_v = stress6_v
end
if stress7_v > max_vds_v
  let max_vds_v = stress7_v
end
if stress8_v > max_vds_v
  let max_vds_v = stress8_v
end
if stress9_v > max_vds_v
  let max_vds_v = stress9_v
end
echo "max_vds_v = $&max_vds_v"
.endc
.end

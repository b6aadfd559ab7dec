gustharvest mode-2 quiescent power, VS held, vibration stopped
.param vstore=2.5 voc=2 code=4
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* four periods of vibration take the IP into mode 2, then the transducer is left alone
btransducer VN VP i={ipeak * sin(2 * 3.14159265 * freq * time) * (time < 4 / freq ? 1 : 0)}
cpiezo VP VN {cp}
rpiezo VP VN 100meg

* off-chip parts, storage held through a real source impedance and brought up from zero
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 pwl(0 0 100u {vstore})
rhold vsrc VS 10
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
save v(vs) i(vhold) v(rdy) v(xip.mode2_vs)
tran 20u 60m 0 20u uic

* the idle window must be in mode 2; a measure that fails leaves these at their flags and stops the run
let mode2_v = -1
let vs_idle = 1e9
meas tran mode2_v find v(xip.mode2_vs) at=50m
meas tran vs_idle avg v(vs) from=50m to=60m
if mode2_v < vs_idle / 2
  echo "quiescent: the IP is not in mode 2 at 50 ms (MODE2 at $&mode2_v V)"
  quit 1
end
meas tran i_idle avg i(vhold) from=50m to=60m
let p_q_uw = -1e6 * i_idle * vs_idle
echo "p_q_uw = $&p_q_uw"
.endc
.end

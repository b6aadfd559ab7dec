gustharvest resume: mode 2 at VS held, vibration stops, the transducer discharges, vibration returns
.param vstore=2.5 voc=2 code=4 t0=0 tstill=1 tresume=2 tramp=5m
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* The transducer takes the IP into mode 2 and stops at a zero of its current (tstill, set by the run). Its
* amplitude returns from zero at another zero (tresume) and ramps to V_OC over tramp, as a vibration that
* builds up, so the swing stays round zero and under the bridge's conduction level until the IP flips.
btransducer VN VP i={ipeak * sin(2 * 3.14159265 * freq * (time + t0)) * (time + t0 < tstill ? 1 : min(1, max(0, (time + t0 - tresume) / tramp)))}
cpiezo VP VN {cp}
rpiezo VP VN 100meg
* While still, the transducer loses its charge. Its own 100 MOhm would take seconds, so 1 MOhm (40 ms)
* stands in from 1 ms after the stop to the resumption, eased in and out over 0.2 ms. Its slope, at most
* about 35 V/s on each pin, is some 30 % of the slope at which the detector's slope path trips (a hand
* estimate: its 9 mV offset through the 77 us differentiator, about 120 V/s).
bdischarge VP VN i={v(VP, VN) / 1meg * 0.5 * (tanh((time + t0 - tstill - 1m) / 0.2m) - tanh((time + t0 - tresume) / 0.2m))}

* off-chip parts, storage held through a real source impedance and brought up from zero in 100 us
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 pwl(0 {vstore * min(1, t0 / 100u)} {max(100u - t0, 1n)} {vstore})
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

.option method=gear reltol=1e-4
.control
save v(vs) i(vhold) v(rdy) v(vp) v(vn)
save v(xip.mode2_vs) v(xip.linkoff_vs)
tran 20u 400m 0 20u uic
.endc
.end

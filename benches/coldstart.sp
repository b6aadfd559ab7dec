gustharvest cold start from zero charge, then mode 2 for 20 ms after Rdy
.param voc=1.2 code=4 t0=0
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* transducer: current source with its own capacitance, its phase carried across seams
itransducer VN VP sin(0 {ipeak} {freq} 0 0 {360 * freq * t0})
cpiezo VP VN {cp}
rpiezo VP VN 100meg

* off-chip parts
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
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

* system load: 1.2 MOhm on VDD, switched on by RDY as a power-good output is used
rload VDD loadsw 1.2meg
xloadsw loadsw RDY 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1

xip VP VN LX X YB M R VS VDD 0 CODE2 CODE1 CODE0 RDY gh_top
.include $ROOT/spice/gh_top.spice

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(vp) v(vn) v(lx) v(x) v(yb) v(m) v(r)
save v(xip.mode2_vs) v(xip.linkoff_vs) v(xip.pulse) v(xip.xsshi.a) v(xip.xsshi.cs)
tran 20u 1.2 0 20u uic
.endc
.end

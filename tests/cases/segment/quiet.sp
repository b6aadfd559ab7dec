gustharvest below Rdy with the transducer still, for the stepper's seam test
.param t0=0

* transducer at rest
cpiezo VP VN 40n
rpiezo VP VN 100meg
linductor VP lxl 1m
rinductor lxl LX 15.8

* storage brought up over 1 ms and held below Rdy
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 pwl(0 {1.5 * min(1, t0 / 1m)} {max(1m - t0, 1n)} 1.5)
rhold vsrc VS 1k
cstore VS 0 470n
cvdd VDD 0 100n

* code 4
rcode2 CODE2 VDD 10k
rcode1 CODE1 0 10k
rcode0 CODE0 0 10k

xip VP VN LX X YB M R VS VDD 0 CODE2 CODE1 CODE0 RDY gh_top
.include $ROOT/spice/gh_top.spice

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(xip.vref) v(xip.xldo.cx)
tran 10u 3m 0 20u uic
.endc
.end

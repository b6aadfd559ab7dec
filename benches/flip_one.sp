gustharvest one flip from rest, mode 2, VS held
.param vstore=2.5 code=4 tstart=100u vdiode=0.5

* transducer at rest with its capacitance charged to the conduction level, no source current
cpiezo VP VN 40n
rpiezo VP VN 100meg
linductor VP lxl 1m
rinductor lxl LX 15.8

* off-chip parts
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R GND 100n
vhold vsrc GND {vstore}
rhold vsrc VS 10
cstore VS GND 470n
cvdd VDD GND 100n
vground GND 0 0

* supply and mode 2 from bench levels
xreference VS GND vref ibias_ldo ibias_zcd gh_reference
xldo VS VDD GND vref ibias_ldo rdy gh_ldo
vlogic logic GND 1.2
rmode logic mode2 1k
rlink logic linkoff 1k
xshift_mode mode2 VDD VS GND mode2_vs mode2_vs_b gh_levelshift
xshift_link linkoff VDD VS GND linkoff_vs linkoff_vs_b gh_levelshift
xbridge VP VN X YB M R VS GND mode2_vs mode2_vs_b linkoff_vs linkoff_vs_b gh_bridge

* the flip path, started by a bench edge
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
vcode2 code2 GND {1.2*bit2}
vcode1 code1 GND {1.2*bit1}
vcode0 code0 GND {1.2*bit0}
vstart startsrc GND pulse(0 1.2 {tstart} 1n 1n 1u 1)
rstart startsrc start 1k
xpulsegen start code2 code1 code0 VDD GND vref pulse done gh_pulsegen
xsshi LX VN pulse VDD VS GND gh_sshi

.ic v(VP)={vstore + vdiode} v(VN)={-vdiode} v(VS)={vstore} v(VDD)=1.2 v(X)={vstore + vdiode} v(YB)={vstore + vdiode} v(M)={vstore} v(R)=0
.control
set filetype=ascii
save v(vp) v(vn)
tran 10n 270u
let vpn = v(vp) - v(vn)
write flip.raw vpn
.endc
.end

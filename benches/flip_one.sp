gustharvest one flip from rest, mode 2, VS held
.param vstore=2.5 code=4 tstart=2u vdiode=0.5 t0=0

* transducer at rest with its capacitance charged to the conduction level, no source current
cpiezo VP VN 40n
rpiezo VP VN 100meg
linductor VP lxl 1m
rinductor lxl LX 15.8

* off-chip parts
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 {vstore}
rhold vsrc VS 10
cstore VS 0 470n
cvdd VDD 0 100n

* the IP's own reference and LDO make VREF and VDD from the held storage
xreference VS 0 vref ibias_ldo ibias_zcd gh_reference
xldo VS VDD 0 vref ibias_ldo rdy rdy_vs hold gh_ldo
xzcdload zcdbias zcdbias VS VS sg13_hv_pmos w=2u l=4u ng=1 m=1
vzcdbias zcdbias ibias_zcd 0

* mode 2 from a bench level, as the controller holds it between flips
vlogic logic 0 1.2
rmode logic mode2 1k
rlink logic linkoff 1k
xshift_mode mode2 VDD VS 0 mode2_vs mode2_vs_b hold gh_levelshift
xshift_link linkoff VDD VS 0 linkoff_vs linkoff_vs_b hold gh_levelshift
xbridge VP VN X YB M R VS 0 mode2_vs mode2_vs_b linkoff_vs linkoff_vs_b gh_bridge

* the flip path, started by a bench edge
.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
vcode2 code2 0 {1.2*bit2}
vcode1 code1 0 {1.2*bit1}
vcode0 code0 0 {1.2*bit0}
bstart startsrc 0 v={1.2 * (min(1, max(0, (time + t0 - tstart) / 1n)) - min(1, max(0, (time + t0 - tstart - 1u) / 1n)))}
rstart startsrc start 1k
xpulsegen start code2 code1 code0 VDD 0 vref rdy mode2 pulse done gh_pulsegen
xsshi LX VN pulse VDD VS 0 hold gh_sshi

* rest state of the pins, the switch driver, the one-shot and the supplies
.ic v(VP)={vstore + vdiode} v(VN)={-vdiode} v(LX)={vstore + vdiode} v(VS)={vstore} v(VDD)=1.2
.ic v(X)={vstore + vdiode} v(YB)={vstore + vdiode} v(M)={vstore} v(R)=0
.ic v(xsshi.cs)={0.1 - vdiode} v(xsshi.g)={0.1 - vdiode} v(xsshi.ab)={0.1 - vdiode}
.ic v(xsshi.bst)={vstore - vdiode} v(xsshi.a)={vstore - vdiode}
.ic v(xpulsegen.q)=0 v(xpulsegen.qb)=1.2
.ic v(vref)=0.6 v(rdy)=1.2 v(rdy_vs)={vstore} v(hold)=0

* loose absolute tolerances for the one-shot's fast edges
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 chgtol=1e-15 klu
.control
save v(vp) v(vn) i(linductor) v(pulse)
tran 5n 35u 0 50n
.endc
.end

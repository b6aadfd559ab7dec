gustharvest draw from storage below Rdy, transducer still
.param vbelow=1.55 code=4

* transducer at rest
cpiezo VP VN 40n
rpiezo VP VN 100meg

* off-chip parts, storage brought up over 20 ms, as slowly as a cold start allows, and held just below
* the Rdy threshold through a real source impedance
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
vhold vsrc 0 pwl(0 0 20m {vbelow})
rhold vsrc VS 1k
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
save v(vs) v(vdd) v(rdy) i(vhold) v(xip.vref)
tran 50u 50m 0 50u

* the reference must be up and RDY low over the window
let vref_v = -1
let rdy_v = 1e9
let i_below = 1e9
meas tran vref_v find v(xip.vref) at=40m
meas tran rdy_v max v(rdy) from=1m to=50m
meas tran i_below avg i(vhold) from=40m to=50m
if (vref_v < 0.55) | (rdy_v > 0.3) | (i_below > 1e8)
  echo "below_rdy: not the below-Rdy state (VREF $&vref_v V, RDY peak $&rdy_v V)"
  quit 1
end
let i_below_ua = -1e6 * i_below
echo "i_below_ua = $&i_below_ua"
let vdd_below_v = v(vdd)[length(time) - 1]
echo "vdd_below_v = $&vdd_below_v"
.endc
.end

gustharvest cold start from zero charge, then mode 2 for 20 ms after Rdy
.param voc=1.2 code=4
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}

* transducer: current source with its own capacitance
itransducer VN VP sin(0 {ipeak} {freq})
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

.option method=gear reltol=1e-4 klu
.control
save v(vs) v(vdd) v(rdy) v(vp) v(vn) v(lx) v(x) v(yb) v(m) v(r)
stop when v(rdy) > 0.6
tran 20u 1.2 0 20u uic

* the record up to Rdy, or up to a stop, for the datasheet
set filetype=ascii
write coldstart.raw v(vs) v(vdd) v(rdy)
let tnow = time[length(time) - 1]
if tnow >= 1.199
  let vs_last = v(vs)[length(time) - 1]
  echo "coldstart: no Rdy within 1.2 s, VS reached $&vs_last V"
  quit 1
end
meas tran t_rdy_s when v(rdy)=0.6 rise=1
let tend = t_rdy_s + 20m
set tstop = "$&tend"
delete all
stop when time > $tstop
resume
write coldstart.raw v(vs) v(vdd) v(rdy)

* figures over the 20 ms after Rdy
meas tran vs_rdy find v(vs) at=t_rdy_s
meas tran vs_end find v(vs) at=tend
let mode2_rise_v = vs_end - vs_rdy
meas tran vdd_max max v(vdd) from=t_rdy_s to=tend
meas tran vdd_min min v(vdd) from=t_rdy_s to=tend
let vdd_err_pct = 100 * abs(vdd_max - 1.2) / 1.2
if 100 * abs(vdd_min - 1.2) / 1.2 > vdd_err_pct
  let vdd_err_pct = 100 * abs(vdd_min - 1.2) / 1.2
end

* largest voltage across the power devices, pin to pin
let across = abs(v(vp) - v(vn))
meas tran across1 max across
let across = abs(v(lx) - v(vn))
meas tran across2 max across
let across = abs(v(vs) - v(vp))
meas tran across3 max across
let across = abs(v(vs) - v(vn))
meas tran across4 max across
let across = abs(v(vs) - v(x))
meas tran across5 max across
let across = abs(v(m) - v(r))
meas tran across6 max across
let across = abs(v(yb) - v(vn))
meas tran across7 max across
let across = abs(v(lx))
meas tran across8 max across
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
if across6 > max_vds_v
  let max_vds_v = across6
end
if across7 > max_vds_v
  let max_vds_v = across7
end
if across8 > max_vds_v
  let max_vds_v = across8
end
echo "max_vds_v = $&max_vds_v"

echo "mode2_rise_v = $&mode2_rise_v"
echo "vdd_err_pct = $&vdd_err_pct"
echo "vs_rdy_v = $&vs_rdy"
.endc
.end

gustharvest bridge, mode 1 cold start from zero charge
.param voc=1.2
.param freq=200 cp=40n
.param ipeak={voc*2*3.14159265*freq*cp}
.param idraw=0.3u

* transducer
itransducer VN VP sin(0 {ipeak} {freq})
cpiezo VP VN {cp}
rpiezo VP VN 100meg

* pump capacitors and storage
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R GND 100n
cstore VS GND 470n
idraw VS GND {idraw}

* mode 1 levels, as the level shifters hold them below Rdy
rmode2 MODE2 GND 100k
rlinkoff LINKOFF GND 100k
rmode2_b MODE2_B VS 100k
rlinkoff_b LINKOFF_B VS 100k

xbr VP VN X YB M R VS GND MODE2 MODE2_B LINKOFF LINKOFF_B gh_bridge

.option method=gear
.control
save v(vp) v(vn) v(x) v(yb) v(m) v(r) v(vs) v(xbr.y) v(xbr.cs) v(xbr.vboot) v(xbr.vneg) v(xbr.na) v(xbr.bp) v(xbr.bn)
tran 20u 1 0 20u uic

let t_rdy_s = -1
meas tran t_rdy_s when v(vs)=1.6 rise=1
if t_rdy_s lt 0
  echo "pump: VS never reached 1.6 V, it ended at $&v(vs)[length(time) - 1] V"
  quit 1
end
let vs_end_v = v(vs)[length(time) - 1]

* largest drain-source and link gate-source voltages, over the run and up to Rdy
let max_vds_v = 0
let max_vds_rdy_v = 0
foreach pair v(x) v(x)-v(m) v(r)-v(xbr.y) v(xbr.y)-v(vs) v(vn) v(m)-v(r) v(yb)-v(xbr.cs) v(xbr.y)-v(xbr.cs) v(vp)-v(x) v(vn)-v(xbr.y) v(vs)-v(m) v(r) v(yb)-v(x) v(xbr.bp)-v(xbr.vboot) v(xbr.bn)-v(xbr.vboot) v(xbr.vboot) v(xbr.na)-v(xbr.vneg) v(xbr.na) v(vs)-v(xbr.vneg) v(xbr.vneg)
  let across = abs($pair)
  meas tran part max across from=0 to=1
  let max_vds_v = max_vds_v*(max_vds_v ge part) + part*(max_vds_v lt part)
  meas tran part max across from=0 to=$&t_rdy_s
  let max_vds_rdy_v = max_vds_rdy_v*(max_vds_rdy_v ge part) + part*(max_vds_rdy_v lt part)
end
let max_vgs_v = 0
let max_vgs_rdy_v = 0
foreach pair v(xbr.vneg)-v(m) v(xbr.vneg)-v(xbr.cs) v(xbr.vneg)-v(yb) v(xbr.vneg)-v(xbr.y) v(xbr.vboot)-v(vn)
  let across = abs($pair)
  meas tran part max across from=0 to=1
  let max_vgs_v = max_vgs_v*(max_vgs_v ge part) + part*(max_vgs_v lt part)
  meas tran part max across from=0 to=$&t_rdy_s
  let max_vgs_rdy_v = max_vgs_rdy_v*(max_vgs_rdy_v ge part) + part*(max_vgs_rdy_v lt part)
end

* links up before the storage is: VBOOT past 1 V and VNEG past -0.5 V
meas tran t_vboot_s when v(xbr.vboot)=1 rise=1
meas tran t_vneg_s when v(xbr.vneg)=-0.5 fall=1
meas tran vs_links_v find v(vs) at=t_vneg_s

meas tran vboot_end_v find v(xbr.vboot) at=1
meas tran vneg_end_v find v(xbr.vneg) at=1
meas tran vp_min_v min v(vp) from=0 to=1
echo "vp_low_v = $&vp_min_v"
echo "t_rdy_s = $&t_rdy_s"
echo "vs_end_v = $&vs_end_v"
echo "max_vds_v = $&max_vds_v"
echo "max_vgs_v = $&max_vgs_v"
echo "max_vds_rdy_v = $&max_vds_rdy_v"
echo "max_vgs_rdy_v = $&max_vgs_rdy_v"
.endc
.end

gustharvest draw below Rdy split by block, storage held just under the rising threshold
.param code=4 t0=0 vhold=1.585

* transducer at rest
cpiezo VP VN 40n
rpiezo VP VN 100meg

* off-chip parts; storage up to vhold in 20 ms, then held
ca VP X 100n
cb X YB 100n
cc M VS 100n
cd R 0 100n
bhold vsrc 0 v={min(time + t0, 20m) * vhold / 20m}
rhold vsrc VS 1k
cstore VS 0 470n
cvdd VDD 0 100n
linductor VP lxl 1m
rinductor lxl LX 15.8

.param bit2={floor(code/4)} bit1={floor(code/2) - 2*floor(code/4)} bit0={code - 2*floor(code/2)}
rcode2_hi CODE2 VDD {bit2 > 0.5 ? 10k : 1e12}
rcode2_lo CODE2 0 {bit2 > 0.5 ? 1e12 : 10k}
rcode1_hi CODE1 VDD {bit1 > 0.5 ? 10k : 1e12}
rcode1_lo CODE1 0 {bit1 > 0.5 ? 1e12 : 10k}
rcode0_hi CODE0 VDD {bit0 > 0.5 ? 10k : 1e12}
rcode0_lo CODE0 0 {bit0 > 0.5 ? 1e12 : 10k}

* every supply pin of every block through its own sense source
vs_reference VS vs_reference 0
vs_ldo VS vs_ldo 0
vdd_ldo vdd_ldo VDD 0
vs_zcd VS vs_zcd 0
vdd_zcd VDD vdd_zcd 0
vdd_ctrl VDD vdd_ctrl 0
vdd_pulsegen VDD vdd_pulsegen 0
vs_shift VS vs_shift 0
vdd_shift VDD vdd_shift 0
vs_bridge VS vs_bridge 0
vs_sshi VS vs_sshi 0
vdd_sshi VDD vdd_sshi 0

xip VP VN LX X YB M R VS VDD 0 CODE2 CODE1 CODE0 RDY vs_reference vs_ldo vdd_ldo vs_zcd vdd_zcd vdd_ctrl vdd_pulsegen vs_shift vdd_shift vs_bridge vs_sshi vdd_sshi gh_top

* the top of spice/gh_top.spice with every block's supply pins brought out
.subckt gh_top VP VN LX X YB M R VS VDD GND CODE2 CODE1 CODE0 RDY vs_reference vs_ldo vdd_ldo vs_zcd vdd_zcd vdd_ctrl vdd_pulsegen vs_shift vdd_shift vs_bridge vs_sshi vdd_sshi

xreference vs_reference GND vref ibias_ldo ibias_zcd gh_reference
xldo vs_ldo vdd_ldo GND vref ibias_ldo RDY rdy_vs hold gh_ldo
xzcd VP VN vs_zcd vdd_zcd GND ibias_zcd zp zn rdy_vs gh_zcd
xctrl RDY zp zn done start mode2 linkoff vdd_ctrl GND ctrl
xpulsegen start CODE2 CODE1 CODE0 vdd_pulsegen GND vref RDY mode2 pulse done gh_pulsegen
xshift_mode mode2 vdd_shift vs_shift GND mode2_vs mode2_vs_b hold gh_levelshift
xshift_link linkoff vdd_shift vs_shift GND linkoff_vs linkoff_vs_b hold gh_levelshift
xbridge VP VN X YB M R vs_bridge GND mode2_vs mode2_vs_b linkoff_vs linkoff_vs_b gh_bridge
xsshi LX VN pulse vdd_sshi vs_sshi GND hold gh_sshi

xwire_vref vref GND cparasitic c=15f
xwire_ibias_ldo ibias_ldo GND cparasitic c=10f
xwire_ibias_zcd ibias_zcd GND cparasitic c=15f
xwire_zp zp GND cparasitic c=10f
xwire_zn zn GND cparasitic c=10f
xwire_start start GND cparasitic c=10f
xwire_done done GND cparasitic c=10f
xwire_pulse pulse GND cparasitic c=15f
xwire_mode2 mode2 GND cparasitic c=10f
xwire_linkoff linkoff GND cparasitic c=10f
xwire_mode2_vs mode2_vs GND cparasitic c=20f
xwire_mode2_vs_b mode2_vs_b GND cparasitic c=20f
xwire_linkoff_vs linkoff_vs GND cparasitic c=20f
xwire_linkoff_vs_b linkoff_vs_b GND cparasitic c=20f
xwire_rdy_vs rdy_vs GND cparasitic c=20f
xwire_hold hold GND cparasitic c=20f
.ends gh_top

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(xip.vref) v(xip.xldo.y) v(xip.hold)
save i(vs_reference) i(vs_ldo) i(vdd_ldo) i(vs_zcd) i(vdd_zcd) i(vdd_ctrl)
save i(vdd_pulsegen) i(vs_shift) i(vdd_shift) i(vs_bridge) i(vs_sshi) i(vdd_sshi)
tran 50u 40m 0 50u

* the last 4 ms at the held level
let ldo_own = i(vs_ldo) - i(vdd_ldo)
let zcd = i(vs_zcd) + i(vdd_zcd)
let shift = i(vs_shift) + i(vdd_shift)
let sshi = i(vs_sshi) + i(vdd_sshi)
let total = i(vs_reference) + i(vs_ldo) + i(vs_zcd) + i(vs_shift) + i(vs_bridge) + i(vs_sshi) - i(vdd_ldo) + i(vdd_zcd) + i(vdd_ctrl) + i(vdd_pulsegen) + i(vdd_shift) + i(vdd_sshi)
meas tran reference_na avg i(vs_reference) from=36m to=40m
meas tran ldo_na avg ldo_own from=36m to=40m
meas tran ldo_vdd_na avg i(vdd_ldo) from=36m to=40m
meas tran zcd_na avg zcd from=36m to=40m
meas tran ctrl_na avg i(vdd_ctrl) from=36m to=40m
meas tran pulsegen_na avg i(vdd_pulsegen) from=36m to=40m
meas tran shift_na avg shift from=36m to=40m
meas tran bridge_na avg i(vs_bridge) from=36m to=40m
meas tran sshi_na avg sshi from=36m to=40m
meas tran total_na avg total from=36m to=40m
meas tran y_v max v(xip.xldo.y) from=36m to=40m
meas tran vdd_v avg v(vdd) from=36m to=40m
foreach name reference_na ldo_na ldo_vdd_na zcd_na ctrl_na pulsegen_na shift_na bridge_na sshi_na total_na
  let value = $name * 1e9
  echo "$name = $&value"
end
echo "y_v = $&y_v"
echo "vdd_v = $&vdd_v"
.endc
.end

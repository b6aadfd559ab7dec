gustharvest LDO loop gain, opened between the feedback divider and the pair's gate
.param vstore=2.5 iload=0

Vsrc src 0 {vstore}
Rsrc src vs 10

* the LDO with its feedback net brought out: fb is the divider tap, fb_gate the gate of XMNF
Xref vs 0 vref ibl ibz gh_reference
Xldo vs vdd 0 vref ibl rdy rdyvs hold fb fb_gate gh_ldo_open
Crdyvs rdyvs 0 10f
Chold hold 0 10f

Vzcd vz 0 {vstore}
Xzcd pz pz vz vz sg13_hv_pmos w=2u l=4u ng=1
Vibz pz ibz 0

Cdd vdd 0 100n
* the load as a resistor drawing iload at 1.2 V, which the operating point finds more easily than a current source
Rload vdd 0 {1.2 / max(iload, 1e-12)}
Crdy rdy 0 5f

* series injection at the gate; the gate's current still flows into fb, so the divider and the gate's
* load are both inside the loop that is measured, and at DC the loop is closed
Vinj fb_gate fb dc 0 ac 1

* The reference has a zero-current state and the Rdy comparator holds either state between 1.4 and 1.6 V,
* so every internal node is steered to the running state (ready above 1.5 V) taken from a settled transient.
.param ready={vstore > 1.5 ? 1 : 0}
.nodeset v(vref)=0.6 v(xref.a)=0.57 v(xref.b)=0.57 v(xref.c)=0.52 v(xref.ng)=1.23 v(xref.nb)=0.58
.nodeset v(xref.pg)={vstore-0.63} v(xref.hold)={vstore-0.03} v(xref.sense)=0.52 v(xref.sense_src)={vstore-0.02}
.nodeset v(xref.kick)=0 v(xref.kick_src)=0 v(vdd)=1.2 v(fb)=0.6 v(xldo.fbh)=0.63
* the pass gate sits about 0.7 V below VS; a guess of 0.5 V found no operating point with slow
* transistors, low-value passives and 1.4 V of storage
.nodeset v(xldo.pgate)={vstore-0.7-5e4*iload} v(xldo.dg)={vstore-0.5} v(xldo.tail)=0.1 v(xldo.nbl)=0.57
.nodeset v(ibl)={vstore-0.71} v(xldo.cdg)={vstore-0.66} v(xldo.ctail)=0.09 v(xldo.kick)=0
.nodeset v(xldo.ok)={vstore} v(xldo.nok)=0 v(xldo.jn)=0.6
.nodeset v(xldo.vdg)={vstore-0.66} v(xldo.vtail)=0.09 v(xldo.vx)=0.1 v(xldo.z)={vstore} v(hold)=0
.nodeset v(xldo.cx)={ready ? 0.1 : vstore} v(xldo.y)={ready*vstore} v(xldo.yb)={(1-ready)*vstore}
.nodeset v(xldo.tap)={ready ? vstore*3/7 : vstore*3/8} v(xldo.topx)={ready ? vstore : vstore*7/8}
.nodeset v(rdy)={ready*1.2} v(xldo.rdyb)={(1-ready)*1.2} v(rdyvs)={ready*vstore}
.nodeset v(xldo.timer)={ready*vstore} v(xldo.trip)={(1-ready)*0.7}

.option method=gear reltol=1e-4 itl1=2000 gminsteps=100 srcsteps=100
.control
save all
op
let vref_op = v(vref)
let vdd_op = v(vdd)

* written for the good case, so that a failed operating point (NaN) fails them too
if vdd_op > 0
else
  echo "ldo_loop: no operating point"
  quit 1
end
if vref_op < 0.5
  echo "ldo_loop: the reference sits in its zero-current state, VREF = $&vref_op"
  quit 1
end
if abs(vdd_op - 1.2) > 0.1
  echo "ldo_loop: VDD is $&vdd_op V at the operating point, the loop is not regulating"
  quit 1
end
set vdd_value = "$&vdd_op"

ac dec 40 1m 100meg
let loop = -v(fb) / v(fb_gate)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let ugf_hz = -1
meas ac ugf_hz when loop_db=0 fall=1
if ugf_hz < 0
  echo "ldo_loop: the loop gain never crosses 0 dB"
  quit 1
end
meas ac phase_at_ugf find loop_deg at=ugf_hz
meas ac dc_gain_db find loop_db at=1m
let pm_deg = 180 + phase_at_ugf
echo "pm_deg = $&pm_deg"
echo "ugf_hz = $&ugf_hz"
echo "dc_gain_db = $&dc_gain_db"
echo "vdd_op_v = $vdd_value"
.endc
.end

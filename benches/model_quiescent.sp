gustharvest reference, LDO and detector at rest, draw below Rdy and in mode 2
.param vstandby=1.4 vrun=2.5

* storage through 10 ohm: up to 1.4 V and held below Rdy, then on to 2.5 V and held in mode 2
vhold vsrc 0 pwl(0 0 4m {vstandby} 8m {vstandby} 13m {vrun} 20m {vrun})
rhold vsrc VS 10
cvdd VDD 0 100n

* reference and LDO
xreference VS 0 vref ibias_ldo ibias_zcd gh_reference
xldo VS VDD 0 vref ibias_ldo rdy rdy_vs hold gh_ldo

* detector with the transducer pins at rest, enabled by Rdy
rvp VP 0 100k
rvn VN 0 100k
xzcd VP VN VS VDD 0 ibias_zcd zp zn rdy_vs gh_zcd

* wire loads and the next stages' inputs
xwire_vref vref 0 cparasitic c=15f
xwire_ibias_ldo ibias_ldo 0 cparasitic c=10f
xwire_ibias_zcd ibias_zcd 0 cparasitic c=15f
xwire_zp zp 0 cparasitic c=10f
xwire_zn zn 0 cparasitic c=10f
xwire_rdy_vs rdy_vs 0 cparasitic c=20f
xwire_hold hold 0 cparasitic c=20f
xwire_rdy rdy 0 cparasitic c=10f

* short steps where the blocks decide
* Breakpoints keep the step at 14 us or less from VS = 0.3 V to the second ramp, over the reference's start and
* the VDD window and its 2 ms hold, and at 10 us or less over the second ramp, where Rdy enables the detector.
* With 20 us steps there the run stopped with 'timestep too small' at that enable. The flat end takes steps of
* up to 100 us. Each train has equal rise, width and fall, because ngspice 45 sets no breakpoint after the
* first pulse of a train with zero width.
.param start_gap=35u ramp_gap=25u
vfine_start fine1 0 pulse(0 1 0.8m {start_gap} {start_gap} {start_gap} {3*start_gap} {ceil(7.2m / (3*start_gap))})
vfine_ramp fine2 fine1 pulse(0 1 8m {ramp_gap} {ramp_gap} {ramp_gap} {3*ramp_gap} {ceil(5.5m / (3*ramp_gap))})
rfine fine2 0 1meg

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(rdy_vs) i(vhold)
tran 5u 20m 0 100u
if time[length(time) - 1] < 19.9m
  echo "model_quiescent: transient stopped early"
  quit 1
end

* the draw is what the holding source gives, averaged over the last millisecond of each hold
let i_standby = 1
let i_run = 1
let rdy_standby_v = 1e9
let rdy_run_v = -1
meas tran i_standby avg i(vhold) from=7m to=8m
meas tran i_run avg i(vhold) from=19m to=20m
meas tran rdy_standby_v find v(rdy_vs) at=7.9m
meas tran rdy_run_v find v(rdy) at=19.9m
if i_standby > 0 or i_run > 0
  echo "model_quiescent: no draw from the storage"
  quit 1
end
if rdy_standby_v > 0.7 or rdy_run_v < 1.0
  echo "model_quiescent: RDY is $&rdy_standby_v V below Rdy and $&rdy_run_v V after it"
  quit 1
end

let standby_ua = -i_standby * 1e6
let iq_ua = -i_run * 1e6
echo "standby_ua = $&standby_ua"
echo "iq_ua = $&iq_ua"
.endc
.end

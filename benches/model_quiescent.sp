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

.option method=gear reltol=1e-4
.control
save v(vs) v(vdd) v(rdy) v(rdy_vs) i(vhold)
tran 5u 20m 0 5u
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

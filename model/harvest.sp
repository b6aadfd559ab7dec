gustharvest model, harvested power against storage level and transducer amplitude
.include $ROOT/model/gustharvest.inc

* SSHI and a plain full bridge of the same diodes on one storage level, each through its own sense source
vamplitude amplitude 0 {voc}
vstorage storage 0 {vstore}
vsense_sshi storage storage_sshi 0
vsense_bridge storage storage_bridge 0
nsshi storage_sshi 0 amplitude efficiency harvester flip=1
nbridge storage_bridge 0 amplitude efficiency_bridge harvester flip=0

.control
pre_osdi gustharvest.osdi
set filetype=ascii

* flip efficiency at the storage level of the run
op
let eff_model_pct = 100 * v(efficiency)
echo "eff_model_pct = $&eff_model_pct"

* power against storage level and amplitude; the sense currents flow out of the harvesters' storage pins
dc vstorage 0.005 3.0 0.005 vamplitude 1.2 2.0 0.05
let p_sshi = -v(storage) * i(vsense_sshi)
let p_bridge = -v(storage) * i(vsense_bridge)
write harvest.raw v(storage) v(amplitude) v(efficiency) p_sshi p_bridge
.endc
.end

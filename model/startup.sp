gustharvest model, cold start from zero charge into the storage capacitor
.include $ROOT/model/gustharvest.inc

vamplitude amplitude 0 {voc}
cstorage storage 0 {storage_capacitance}
nstart storage 0 amplitude efficiency harvester cold_start=1

.control
pre_osdi gustharvest.osdi
set filetype=ascii
tran 1m 1 0 1m uic
write startup.raw v(storage)
.endc
.end

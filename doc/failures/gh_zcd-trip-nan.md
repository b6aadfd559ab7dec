# Zero-crossing detector: ngspice stopped at a trip

## What failed

The first version of the differential detector had current hysteresis at each comparator output (a PMOS switched on by the tripped state adds current to the output node) and a latch that let an output through only after its comparator had been seen idle with EN high. At tt, with 200 Hz and V_OC = 1.2 V, three of six runs that differed only in when the sine started stopped with "timestep too small" at a trip ("node vs is nan" under `set ngdebug`). Two versions with the hysteresis but without the latch stopped in one and in four of six.

## Cause

Both additions are regenerative loops. At the moment a loop flips its Jacobian is singular, and PSP has no voltage limiting in ngspice, so when the trip fell inside a long time step the Newton iterates ran off and PSP returned NaN, from which ngspice does not recover. A slow trip through a chain of high-gain stages does the same less often.

## Fix

The detector has no positive feedback. After a peak the differential slope keeps growing the same way for the rest of the half period, so one edge per peak needs no hysteresis, and the outputs are held off by EN alone, as before. Without hysteresis and latch none of 18 runs stopped (the same six starts at tt, slow and fast). In the detector bench (zcd) one of 20 mismatch runs at tt still stopped, at a release of ZN, when steps of 2 us were allowed, and none of 45 runs (corners and two sets of 20 mismatch samples) stopped with a 1 us maximum step, which the bench now uses.

Without the latch an output can rise at the moment EN rises, if its comparator is already tripped then, as it could before the change.

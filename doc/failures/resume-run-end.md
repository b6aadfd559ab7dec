# Resume run: a pulse cut off by the run's end

**Failed.** The first hand run of the resume run at fast (commit c5e98a6, schematic, VS held at 2.5 V) stopped with "a pulse from 0.22999315 s has not ended by 0.23 s" after 255 segments and 1210 s of CPU, so it gave no figures.

**Cause.** The run ended on a zero of the transducer current. At fast the flips on one pin's clamp come about 7 us before their zero, and a pulse lasts about 19 us, so the pulse of the last zero was still high when the record ended, and the pulse reader refuses a pulse without an end.

**Fix.** The run now ends a quarter period after a zero (commit 8e28f21), so the last zero's window is whole and a flip at it ends inside the record. With that, the runs at tt, slow and fast gave one pulse for each of five zeros at full amplitude.

**Not fixed.** The steady-state cycle of the trim search (tcl/flip.tcl) also ends on a zero. In the CI run of commit 06afcf3 its last pulse at fast came 65.6 us before that zero and ended in time, but a flip within about 20 us of the end would stop the command the same way. It has not been changed, because its figures come from the last periods of that record.

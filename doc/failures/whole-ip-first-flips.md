# Whole IP: the first flips after mode 2 begins

**Since then.** Most of the failure below was the sequence check's: its half periods had their edges at the current's zeros, where the flips belong. With windows centred on the zeros the cold starts at every corner and the cycle at fast pass their checks (failure note on the sequence check's windows). The early trips on the clamp remain. In those runs every window after MODE2 held its pulse, so no edge after MODE2 went without a START, and MODE2_VS stayed above half of VS from its rise to the end in every segment's raw file at tt, slow and fast (a hand read of those files).

**Failed.** With the detector's two paths and RDY's settling timer in, the whole-IP benches of the sign-off run of commit c01df3c reach mode 2 at every corner and flip, but their sequence checks fail in three ways. The runs are on the schematic with the extracted bridge, SSHI switch and level shifters. Times are absolute.

| run | what happened |
|---|---|
| quiescent, tt, code 4 | RDY at 2.082 ms, MODE2 at the ZN edge at 5.152 ms, a flip at the ZP edge at 7.646 ms, and no START at the ZN edge at 10.050 ms, so the half period from 10 ms has no pulse |
| steady-state cycle, tt, code 3, hand run on the schematic netlists | the same edges, but the ZP edge at 7.646 ms gave no START and the ZN edge at 10.152 ms flipped; every later edge flipped |
| steady-state cycle, tt, code 3, sign-off | flips at 7.646, 10.050, 12.500 and 15.050 ms, one in every half period |
| cold start, tt, V_OC = 1.2 V | MODE2 at 0.23768 s, then flips at 0.24019, 0.24242, 0.24499, 0.24742 and 0.24999 s; the flips on the clamp come 81 us before the current's zero, so two fall in the half period from 0.2400 s and none in the next |
| cold start, slow | MODE2_VS fell 12 us into the first pulse (0.29521 s) while RDY and HOLD stayed where they were, and rose again 5 ms later |

**Causes, as far as they are known.**

- The detector's conduction path trips once the clamp current falls below about 13.5 uA. At V_OC = 2 V the current's amplitude is about 100 uA and the trip comes within 8 us of the zero, but at V_OC = 1.2 V it is about 60 uA, and the same level is reached some 80 us before the zero. The trip is early in time only. The level must scale with the amplitude, or the trip must wait for the slope path's turn as well.
- The controller enters mode 2 on the edge that sets both of its rose flip-flops, and that same edge releases the reset of the trigger flip-flops through MODE2. The first edge after it should flip. In two of the runs above one of the first two edges after MODE2 gave no START, and which one depends on the netlist. We suspect the removal of the trigger flip-flops' reset against their clock, but this has not been simulated in isolation.
- The fall of MODE2_VS at slow is not understood. Neither RDY nor HOLD crossed half their level in the saved points, which are at most 50 ns apart inside the pulse.

**Not fixed.** The benches fail their sequence checks, so their rows have no figure from these runs and stay on the pending list. The quiescent run printed 0.5086 uW at tt before its check failed.

# LDO: draw just below Rdy at the fast corner

**Open.** The fixes below were tried and not kept, so below_rdy_draw still fails at fast.

## What failed

`benches/below_rdy.sp` at fast gives 0.3478 uA over the last millisecond before the Rdy decision (VS 1.5893 V), against the 0.3 uA of the specification's row. At tt it gives 0.1608 uA (VS 1.5954 V). The same figure was 0.3168 uA in an earlier run. In this tree the draw is 307 nA until about 2 ms before the decision and then rises by 41 nA within half a millisecond (from the stitched record of that run).

## Where the current goes

`benches/below_rdy_split.sp` holds VS at 1.585 V after a 20 ms ramp and reads a zero-volt source in every supply pin of every block, averaged over the last 4 ms (`tclsh tcl/sim.tcl below_rdy_split fast`, schematic, 122 s of CPU). The LDO's own figure is its VS draw less what it passes to VDD.

| block | draw at fast (nA) |
|---|---|
| reference | 84.4 |
| LDO and its comparators | 106.9 |
| controller (VDD, standard-cell leakage at 70 C) | 89.4 |
| detector, held off | 9.3 |
| pulse generator | 8.3 |
| level shifters | 0.1 |
| bridge, with its switch pull-ups and diode leakage | 6.3 |
| SSHI switch | 2.4 |
| total | 307.1 |

The split is the same to 2 pA with and without RDY's settling timer. The 41 nA on top of it is the LDO's boost into Y (MYS, MYE, MYH). MYE turns on once CX falls a threshold below VS, but MYN holds Y low until CX is a threshold above ground, so while the comparator sits in its linear range the boost runs straight into MYN. On the 1 V/s ramp that lasts about 1.5 ms (1.5 mV of VS).

## Tried

| change | result |
|---|---|
| boost also switched by W, a node that falls once Y is a few hundred mV up (MYW, MWN, MWP, MWQ) | below_rdy 0.3071 uA at fast, so the 41 nA is gone. Y rose in 1.1 to 4.5 us instead of 1.5 to 1.9 us. The first pass of `benches/rdy_decide.sp` (5 us steps) stopped at tt and at fast, at decisions it takes in long steps. |
| boost switched by YB instead of W | Y rose in 4.2 to 6.8 us. The first pass stopped at the Rdy fall at tt. |
| with W, MPC and MNB at half current (twice the length), and MP4 an eighth copy with MN3 and MN4 at twice their width | split at fast 297.4 nA (reference 80.8, LDO 100.8), below_rdy 0.2974 uA at fast and 0.1274 uA at tt. With the first try at 2 um width in MPC, MNB and MN0 instead, NBL moved by 9 mV and the LDO drew 5.6 nA more. |
| the controller on a supply of its own (VDDSW) from the LDO, through an hv PMOS header gated by RDYVS inverted in the VS domain, parked at ground below Rdy by a 0.3/20 um hv NMOS, 1 pF on it; header 10/0.5 um | below_rdy 0.2585 uA at fast, 0.1577 at tt and 0.1130 at slow, and the split at fast 217.8 nA with the controller at -6 pA. The quiescent run at tt stopped for good at 2.0822 ms, where RDY releases the controller, in 10 ns steps and every retry down to 1.25 ns. |
| the same with a 200/0.4 um header in ten fingers (106 Ohm at slow) | below_rdy 0.1579, 0.1128 and 0.2585 uA at tt, slow and fast. The LDO, loop, reference and Rdy-ramp figures were the same as without it to four digits, and the quiescent run at tt went through (0.5126 uW). In the CI run of commit 7db500f, which was stopped by hand once this was seen, the steady-state cycle stopped at tt and at slow in every try of the window where RDY releases the controller, on the extracted core. A hand run at tt on the schematic stopped at the same edge and went through on a retry, and a look at the stopped segment put the first runaway in the controller's rose flip-flops (X15, X16). A small deck of the controller alone behind the header had stopped the same way at a ZN edge with 1, 10 and 48 pF on VDDSW, while with VDDSW tied to VDD it went through. |

None of these was kept. The header took the controller's leakage off the storage, as it should, but its supply behind a series device is one that ngspice 45 cannot hold still while the controller's cells switch together, so the whole-IP benches that the other rows need stop at RDY. With the W gate the LDO benches no longer ran through: besides the rdy_decide stops, `benches/ref_start.sp` stopped at tt and fast, and no full set of LDO and reference runs was made on the last variant. The steady 307 nA is itself over the row, so removing the boost overlap alone is not enough, and a cut of at least 10 nA more must come from the bias chains.

## Rdy decision bench

The first pass of `benches/rdy_decide.sp` (5 us steps) stopped at tt at the Rdy decision (28.544 ms), and the deck then said that a decision was missing, so no denser rerun followed. It now says that its transient stopped early, so that `tcl/sim.tcl` runs it again with shorter steps.

## below_rdy at slow

At 0 C the decision node Y follows VS to about 0.2 V in the first milliseconds of the ramp, so the bench stopped at 3.25 ms (VS 0.24 V) and failed. Hand runs of the first 6 ms showed the same with the LDO from before the settling timer (Y peak 0.207 V) and with every variant above. The bench now reads Y only once VS is past 1 V, and gives 0.1137 uA at slow (VS 1.5951 V). That run took 628 s of CPU, because HOLD's Schmitt trigger held the stepper in seven 30 us windows of 10 ns steps from 21.51 ms.

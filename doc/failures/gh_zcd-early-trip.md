# Zero-crossing detector: early trip, a trip back from the other side, and no trip off the clamp

## What failed

In the whole-IP steady-state cycle at tt (schematic, VS held at 2.5 V, V_OC = 2 V, 200 Hz, C_P = 40 nF) ZN rose at 4.6671 ms and ZP at 4.7711 ms, 104 us apart. The first came about 330 us before the transducer current's zero, and each edge started a flip.

## Cause

The detector compared the slopes of the two pins through 8 pF differentiators with a 77 us time constant. While the bridge conducts, the high pin sits at VS + V_D, and V_D falls by n U_T for every e-fold of the clamp current. As the current fell towards its zero the pin drooped, and the slope comparator took that droop for the turn. After the early flip the transducer current still flowed the same way, and once it reversed, the pin that was now high but off its clamp fell, so the other comparator fired too.

## Fix

Each side now watches its own high clamp. A replica of the bridge diode (MCSP, one 10 um finger of the 120 in D2 and D4) has its gate on VS and its source on the pin, so it carries 1/103 of the clamp current at every corner. A PMOS cascode holds the replica's drain near VS, where the diode's own drain is. Its current is compared with a 129 nA sink, and a diode (MCLP) takes the excess, so conduct_p stays under 0.75 V in the bench and MQP turns quiet_p low once the excess is 1.9 nA. While quiet_p is low, hold_p rises and the follower MAP charges armed_p. When the clamp current falls below about 13.5 uA, quiet_p rises, and the stack MTAP and MTQP pulls idle_p low, which is the ZP edge. A 0.95 nA leak on armed_p ends the output pulse 17 to 172 us later. Charging armed_p straight from quiet_p gave a pulse of 2.5 to 3.6 us on ZP at each start of conduction (at tt, and at fast with the charge limited to 7.6 nA), because armed_p rose while quiet_p still held the trip stack on. hold_p now rises only once quiet_p is below the stack's threshold. No stage has positive feedback.

The level is not the 1 uA we first aimed at. The clamp current has no zero crossing of its own. At the transducer current's zero, C_P still discharges through the two conducting diodes at about 13 uA (37.6 uA times the square root of the current's slope in A/s, from a hand run with a current source behind C_P), and the clamp current takes another 170 to 240 us to fall to 1 uA. A trip at about 1 uA would therefore come about 200 us late in the whole IP. In the detector bench with the flip 100 us after the turn, a version that armed above about 7 uA did not trip before the flip at tt or fast. A version with a 2 um replica and its drain near ground tripped between 41 us early (slow) and 44 us late (fast), and 63 us late in one of nine mismatch samples at tt.

The detector's draw from VS with EN high fell from 69 to 32 nA, and the figures below are from the detector bench (zcd), schematic.

| corner | trip lag | trip loss | edges per half period | edges ZP, ZN | draw, EN high | draw, EN low | CPU |
|---|---|---|---|---|---|---|---|
| tt | 5.2 us | -0.8 mV | 1 to 1 | 5, 5 | 32.0 nA | 0.06 nA | 59 s |
| slow | 6.1 us | -1.9 mV | 1 to 1 | 5, 5 | 31.5 nA | 0.00 nA | 60 s |
| fast | 6.2 us | 2.2 mV | 1 to 1 | 5, 5 | 32.0 nA | 0.50 nA | 59 s |

Before the change the bench gave 68.9 nA (tt) and 69.1 nA (fast) with EN high, and 0.0006 nA and 0.10 nA with EN low. The bench now flips the pins 100 us after each turn of the drive, so a side must trip on the decay of its own clamp current, and it flips twice 330 us early, so the current runs on after those flips as it did in the failing cycle. No half period held a second edge at any corner. In 20 mismatch samples at tt (the kit's mismatch libraries, seeds 1 to 20, each deck run with ngspice on one thread) the lag was 8.8 to 39.6 us and the draw 29.9 to 34.4 nA. Every sample gave 5 and 5 edges, one in each half period, and none with the pins moving together, at rest, after enable or with EN low, in 45 to 60 s of CPU each. The previous detector in the same bench at tt gave 7 and 7 edges, up to 3 in one half period, a lag of 464 us, and both outputs at 0.32 ms, just after EN rose.

## Second fault: no trip off the clamp

### What failed

The conduction detector above gives an edge only after its pin has conducted into VS, so a side whose pin stays off its high clamp never trips. In the IP that stops both the entry into mode 2 and the first flips. At the hand-over (VS about 1.6 V, V_OC = 1.2 V) and in mode 2 at V_OC = 2 V with VS = 2.5 V the differential amplitude is below VS + 2 V_D, so the bridge does not conduct until the flips have built up the swing, and each of those flips needs an edge. The controller also needs an edge from both outputs after Rdy before it sets MODE2. In the detector bench at tt (hand run of its first 8.3 ms, with the drive that now starts at 2 ms and no flips before 8.45 ms) the detector of commit f53bd50 gave no edge on ZP or ZN. The pins peaked at 1.65 V, against about 2.8 V for VS + V_D, and neither high clamp carried more than 0.4 nA.

### Cause

The conduction path arms only on a clamp current above about 13.5 uA, and nothing else in the block trips.

### Fix

Each side now has two paths into its idle node. The slope path is the comparator of the first detector, brought back from commit 9feb771 with its sizes: an 8 pF differentiator on each pin into a follower and an lv diode (77 us), and a 19 nA PMOS pair with a 2.4 nA intended offset, so cmp_p rises once VP falls against VN. The stack MSP and MGP pulls idle_p low while cmp_p is high and free_p is high. The conduction path is unchanged.

free_p is the block of the slope path, a 4 pF node that is pulled low by hold_p (while VP conducts), by level_p (after any ZP edge) and by level_n (after any ZN edge). It is released by 1.9 nA only while falling_p is low, that is while VP is not falling, so after any trip both slope paths stay blocked until their own pin has stopped falling, and then about 1 ms more. This gives one edge in each half period in each case:

- Off the clamp, ZP trips on the turn of VP. VP then falls for the rest of the half period, which holds its own block, and VN rises, so ZN is free again well before the turn of VN.
- On the clamp, hold_p blocks the slope path while VP droops with its falling clamp current, which the slope path would take for the turn. The conduction path trips at the end of conduction, and the block holds while VP falls after the flip.
- After a flip that comes early, the side that was flipped high falls with the remaining current. The trip of the other side has blocked its slope path, and the block holds while it falls. The pin that was flipped low rises for as long, then turns, and its own block is released only about 1 ms after that rise began, which is after the turn.

Four details of the circuit came out of the bench runs.

- A PMOS release gated by cmp_p itself never turned off, because cmp_p rises only to the pair's tail (1.3 V at VS = 2.5 V). The block released while VN fell at the start of the drive, ZN pulsed at 2.25 ms, and free_n was rising again when ngspice stopped at 2.37 ms (tt). Two stages (still_p and falling_p, 1.9 nA loads and 0.1 pF each) now give the release a VS-level gate.
- With 1 pF and then 2 pF on free_p the block was released within about 0.4 ms of an early flip. At tt ZP tripped again on the later turn of VP (ngspice stopped at 23.38 ms, in the middle of that second trip), and at fast the 2 pF version gave 6 and 6 edges, two in one half period, with a trip 587 us from its reference. 4 pF moves the release to about 1 ms.
- With the block pull-downs at L = 0.5 um, free_p fell abruptly and ngspice stopped at the trips (5.84 ms at tt, 24.47 ms at slow). At L = 10 um the pull-down takes about 2 us.
- The 0.2 pF on each idle node that the first detector had is back, because ngspice stopped at the conduction trip at 25.75 ms (tt) without it.

No stage has positive feedback. The bench now also drives the pins without flips from 2 ms, with V_OC = 2 V, below the high clamps, and reads the turns of VN at 5.75 ms and of VP at 8.25 ms. Its breakpoints now start 250 us before each turn, because the comparator of a pin on its clamp rises with the droop from about then, and at slow ngspice stopped there in 20 us steps. The first flip comes 200 us after its turn, after the trip off the clamp.

The figures below are from the detector bench (zcd), schematic, one ngspice run on one thread for each corner.

| corner | lag off the clamp | lag on the clamp | trip loss | edges per half period | edges ZP, ZN | draw, EN high | draw, EN low | CPU |
|---|---|---|---|---|---|---|---|---|
| tt | 129.1 us | 6.3 us | 31.8 mV | 1 to 1 | 5, 5 | 86.4 nA | 0.06 nA | 147 s |
| slow | 129.7 us | 6.0 us | 31.8 mV | 1 to 1 | 5, 5 | 85.4 nA | 0.00 nA | 149 s |
| fast | 132.8 us | 7.6 us | 33.9 mV | 1 to 1 | 5, 5 | 86.3 nA | 0.60 nA | 136 s |

The lag off the clamp is the larger of the two trips there. In a tt run of the bench with breakpoints from 250 us before each turn (same circuit), ZN tripped 86.8 us after the turn of VN at 5.75 ms and ZP 129.2 us after the turn of VP at 8.25 ms. Every half period read (two off the clamp, ten with flips, two of them after early flips) held exactly one edge at every corner, and none came with the pins moving together, at rest, after enable or with EN low. The draw with EN high rose from 32 nA, because the slope path adds two 19 nA tails and its bias.

The 20 mismatch samples at tt were composed from the tt deck that tcl/sim.tcl writes, with the kit's mismatch libraries (mos_tt_mismatch for lv and hv MOS, res_typ_mismatch, cap_typ_mismatch, hbt_typ_mismatch) and `.option seed=N` for N = 1 to 20, and each was run with ngspice on one thread, three at a time. Samples 8 and 12 stopped with "timestep too small" at 29.44 and 30.80 ms, inside the stretch with flips, so they give no figures. The other 18 gave 5 and 5 edges and exactly one in every half period, none with the pins moving together, at rest, after enable or with EN low, a lag of 111 to 152 us off the clamp and 9.9 to 38.3 us on it, a trip loss of 24.6 to 42.3 mV, and a draw of 81.0 to 93.3 nA with EN high, in 102 to 127 s of CPU each.

### Whole-IP watches

The nodes below lead each edge on ZP (and the same names with _n on ZN). The figures are from the tt run named above, for every edge from 2 to 37 ms.

| path | node and level | lead before the edge |
|---|---|---|
| slope | cmp_p above 0.1 V | 25 to 31 us |
| slope | cmp_p above 0.35 V | 9 to 11 us |
| slope | idle_p below VS - 0.1 V | 3.8 to 4.7 us |
| conduction | quiet_p above 0.1 V | 10.0 us (6.3 us after an early flip) |
| conduction | idle_p below VS - 0.1 V | 2.1 to 2.3 us |

Note that at a trip on the clamp cmp_p has already been above 0.35 V for about 210 us, because it rises with the droop while free_p holds it off, so cmp_p leads only the slope path. Once idle_p leaves VS the decision takes about 4 us on the slope path and about 2 us on the conduction path. After a slope trip idle_p is back above 0.35 V within 12 us of the edge (ZP is high for 7 to 19 us), because the side's own edge blocks its slope stack. After a conduction trip it takes 131 to 133 us (ZP high for 139 to 141 us), the leak of armed_p. The slope path re-arms when free_p is back above 0.6 V, 1.06 to 1.27 ms after its own pin has stopped falling. The conduction path re-arms when its clamp current next rises above about 13.5 uA (quiet_p below 0.1 V), 3.3 to 3.7 ms after its last edge in the stretch with flips.

### What is left

- Off the clamp the trip lags the current's zero by 129 to 133 us at the three corners (111 to 152 us in the mismatch samples). The slope path must see the two pins' slopes differ by the pair's 9 mV intended offset through a 77 us differentiator, and at 200 Hz with 1 V per pin that takes some 90 us after a turn. This is the peak detector's lag as it always was, and its cost is judged by zcd_trip_loss (31.8 to 33.9 mV against 50 mV). zcd_trip_lag reads the trips on the clamp (6.0 to 7.6 us), which is the fault this change repairs. We have not tried a smaller offset or a shorter differentiator, and we have not found why the turn of VP at 8.25 ms takes about 40 us longer than that of VN at 5.75 ms. At V_OC = 1.2 V, as at the hand-over, the lag will be longer still (not simulated).
- Mismatch samples 8 and 12 stop with "timestep too small" at 29.44 and 30.80 ms, also under the sign-off. With the bench's ceiling at 10 us sample 8 stopped at 14.44 ms instead, and at 5 us samples 8 and 12 ran through while sample 1 stopped at 8.38 ms, so the stops move with the step. We have not found the decision each sample takes there, and until the samples run through, the mismatch rows lack their figures.
- The bench takes 136 to 149 s of CPU a corner against the 70 s we aim at. The slope path's nodes and the breakpoints it needs cost the difference. These runs shared the machine with other jobs.
- A pin that only just reaches its clamp, with a peak clamp current near 13.5 uA, is not in the bench. There the conduction path may not arm, and the slope path, blocked only while hold_p is high, may take the droop for the turn.
- In a whole-IP hand run of the steady-state cycle at tt (schematic, code 3), the detector's edges came one per half period off the clamp from 5.15 ms, mode 2 began, the first flip followed the third edge at 10.15 ms, and the later trips came from the conduction path. The sign-off's whole-IP runs carry it at every corner.
- The replica has its gate on VS and its source on the pin, so when its pin sits on the low clamp its gate oxide sees VS + V_D, as the bridge diodes themselves do. The bench's flip drives the low clamp harder than a real flip, and VS - VP reached 3.6 V at fast. It has no cascode of its own yet, and this change leaves it as it was.

# Zero-crossing detector: early trip, then a trip back from the other side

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

## What is left

The controller sets MODE2 only once both outputs have risen after Rdy, and in mode 2 a flip needs a detector edge. The detector now gives an edge only after a pin has conducted into VS, so nothing here shows that the IP enters mode 2 or starts flipping. Whether the pins reach VS + 0.3 V in mode 1 has not been simulated. In mode 2 at V_OC = 2 V and VS = 2.5 V the plain bridge never conducts (it needs about VS + 2 V_D, 3.2 V), so the first flip needs an edge from a pin that is not on its clamp. That start needs a decision outside this block (a start path in the detector that acts only while no side has conducted for some periods, or a first flip from the controller). The whole-IP watches in tcl/wholeip.tcl still name cmp_p and cmp_n, which no longer exist.

The replica has its gate on VS and its source on the pin, so when its pin sits on the low clamp its gate oxide sees VS + V_D, about 3.3 V at VS = 3.0 V and more with slow devices at 0 C, as the bridge diodes themselves do. The bench's flip drives the low clamp harder than a real flip, and VS - VP reached 3.6 V at fast. The replica has no cascode of its own yet.

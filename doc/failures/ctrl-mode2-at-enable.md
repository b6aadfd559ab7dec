# Controller: MODE2 set by the detector's enable

## What failed

A whole-IP run (tt, schematic, VS held at 2.5 V, transducer at V_OC = 2 V) enabled the zero-crossing detector about 130 us after RDY rose, while VP - VN was rising mid-slope. ZN rose to its true level 20 us after the enable, and the controller set MODE2 on that edge, at a random phase of the transducer current instead of at a peak. When the mode switches closed, VP jumped by 0.49 V and VN by 0.61 V. The detector read this as a negative slope and ZP rose 1.4 us later while ZN was still high. The controller started a flip there, near the peak of the transducer current, where a flip only loses charge.

## Cause

MODE2 was clocked by the first rising edge of either detector output after RDY. The detector's outputs stay low until it is enabled, so the level an output takes at the enable arrives as an edge at whatever phase the enable falls. In mode 2 every rising edge of ZP or ZN set START, including one that came while the other output was high. Both outputs high means the two sides of the detector disagree, as when both pins move together at the hand-over, and is not a zero crossing.

## Fix

The controller now has four flip-flops instead of three.

| Change | Where |
|---|---|
| One register records a rising edge of ZP since RDY and one of ZN. MODE2 is their AND, so it rises on the first edge of one output after the other has risen, which is the first sign change of the slope. A level held when RDY rises, or taken at the enable, never sets MODE2 alone. | rtl/ctrl.sv |
| Each trigger register takes the other output, inverted, as its data. A ZP edge sets START only while ZN is low, and a ZN edge only while ZP is low. | rtl/ctrl.sv |
| LINKOFF's gate is mapped apart from the rest. Mapped together, ABC built LINKOFF as one a21o from the two new registers, which falls together with MODE2's AND instead of after it. | synth/ctrl.tcl |
| The paths from each detector output into the other side's trigger register are not timed. The other output is a level that settles microseconds before the edge, and when both rise together a delay only moves the race. | flow/ctrl/ctrl.sdc |

MODE2 is still cleared by RDY alone, LINKOFF is still `rdy | mode2`, and the triggers are still reset by `rdy & mode2 & done`. The planted fault `rtl/faults/trigger_reset_without_done.patch` was regenerated against the new RTL.

## Runs

The Icarus bench (`tclsh tcl/logic.tcl`) gained a detector output already high when RDY rises, a ZN level taken after RDY with a dropout before the first peak, the hand-over jump right after the entry, and edges of each output while the other is high. The ring and hold-off cases now drop the first output before the blip, so the running pulse alone blanks it.

| Run | Result |
|---|---|
| `tclsh tcl/logic.tcl`, RTL and netlist, codes 0 and 7 | failures = 0, unknown_outputs = 0 |
| the new bench on the previous rtl/ctrl.sv (RTL, default timing) | 10994 failed checks, among them MODE2 on the ZN level after RDY, a pulse at each of the five entries into mode 2 and a pulse on each of the three edges taken while the other output was high |
| `tclsh tcl/logic.tcl` with the planted fault applied, in a copy of the tree | failures = 16134, "START was not cleared when the pulse started" |

In `benches/ctrl.sp` ZN rises 10 us after RDY and again 1.4 us after the entry while ZP is high, ZP rises at 110 us while ZN is high, and the second RDY comes with ZN already high. Each of these edges has its own window of 2 ns steps. On the standard-cell transistors with the one-shot:

| Corner | MODE2 rises | First START | Second MODE2 | sequence_errors | linkoff_lag_ps | Run time |
|---|---|---|---|---|---|---|
| tt | 40.001 us | 90.001 us | 380.001 us | 0 | 100 | 8.5 min |
| slow | 40.001 us | 90.001 us | 380.001 us | 0 | 200 | 8.9 min |
| fast | 40.001 us | 90.001 us | 380.001 us | 0 | 100 | 10.1 min |

START stayed below 11 uV from 39.9 to 89.9 us and from 109.9 to 149.9 us, and MODE2 below 1.2 mV before each entry, at all three corners. The same deck on the previous netlist (tt, in a copy of the tree) gave MODE2 at 30.0 us, pulses at 40.0, 90.0, 110.0 and 150.0 us and MODE2 again at 340.0 us, and stopped at its check of the pulse-end windows.

`tclsh tcl/flow.tcl` gives slack_slow_ns = 0.5945, slack_fast_ns = 0.1803 and violations = 0 (0.5290, 0.1526 and 0 before the change). Without the untimed cross reads the hold slack was -0.0605 ns at slow and -0.0819 ns at fast, on the path from ZP into the ZN trigger's data pin.

The whole-IP run was not repeated with the fix.

# Controller: a second flip in the same half period

## What failed

A whole-IP run (tt, schematic, VS held at 2.5 V, transducer at V_OC = 2 V, code 4) flipped twice in one half period. ZP rose just past the zero crossing of the transducer current, at 2.5078 ms, and the flip took VP - VN from +3.13 V to -2.55 V. ZP then fell, rose again about 100 us later while ZN was low, and the controller started a second flip at 2.626 ms, which undid most of the first. The same happened at every flip.

## Cause

Flips start just past the current's zero crossing, so right after a flip the current is still small and the slope of VP - VN is below the detector's offset. ZP falls. The current keeps its direction and grows, the slope passes the offset again and ZP rises a second time. The controller took every rising edge of ZP or ZN while the other output was low as a peak, and nothing recorded which side had started the last flip.

## Fix

The controller has six flip-flops instead of four, and its netlist has 248 transistors instead of 164.

| Change | Where |
|---|---|
| Each side has an enable register. It is set by a rising edge of the other detector output and cleared asynchronously by its own trigger and while RDY is low. | rtl/ctrl.sv |
| Each trigger register samples `!other & enable` at its edge. After a ZP flip only a ZN edge can start the next flip, and after a ZN flip only a ZP edge. | rtl/ctrl.sv |
| The two edges that set MODE2 also set both enables, so the first flip after the entry may come from either side. | rtl/ctrl.sv |
| The planted fault `rtl/faults/trigger_reset_without_done.patch` was regenerated against the new RTL. | rtl/faults |

An edge of the other output arms a side even when it starts no flip, as during a pulse or while the first output is still high, so a missed flip does not lock either side.

A trigger clears its own enable, so the enable falls just after the edge that sampled it. Its data input changes only after the trigger's clock-to-output delay, the clear gate, the enable's reset-to-output delay and the data gate. OpenSTA on the synthesised netlist, with ideal clocks, 0.1 ns uncertainty, the 5 % derate and the preset and clear arcs switched on, puts that change 0.30 ns after the clock at the fast corner. The hold slack is 0.227 ns at fast, 0.393 ns at typical and 0.677 ns at slow. Every register is still reset while RDY is low, the enables through `rdy & !trigger`, so a trigger that wakes set cannot hold an enable set.

MODE2 is still the AND of the two edge registers and cleared by RDY alone, LINKOFF is still `rdy | mode2`, and the triggers are still reset by `rdy & mode2 & done`.

## Runs

The Icarus bench gained a ZP flip followed by a second ZP edge 100 us later, then a ZN flip followed by a second ZN edge, each in its own half period. It also checks every START against the side the detector edges have armed. The first recovery case no longer follows a positive crossing, because it starts with a ZP edge of its own.

| Run | Result |
|---|---|
| `tclsh tcl/logic.tcl`, RTL and netlist, codes 0 and 7 | failures = 0, unknown_outputs = 0 |
| the new bench on the previous rtl/ctrl.sv | 16 failed checks, 4 in each run: two pulses in each half period with a second edge, and START twice on the side of the last flip |
| `tclsh tcl/logic.tcl` with the planted fault applied, in a copy of the tree | failures = 12846, "START was not cleared when the pulse started" |

In `benches/ctrl.sp` ZN rises a second time at 188 us, after the ZN flip that follows the end of the second pulse and while ZP is low. The ZP edge at 195 us must then give the fourth pulse. The new edge has its own window of short steps. With 2 ns breakpoints the deck stopped with "timestep too small" 0.3 ns into the ZN edge at 90 us at fast, and, with the windows opened 20 ns early, 0.5 ns into the ZP edge at 150 us at tt. Both are edges where a trigger fires and clears its enable within the same nanosecond. The windows at source edges now step every 0.5 ns and open 20 ns before the edge. On the standard-cell transistors with the one-shot:

| Corner | START at 188 to 195 us | Fourth pulse | sequence_errors | linkoff_lag_ps | Run time |
|---|---|---|---|---|---|
| tt | 5.9 uV | 195.006 us | 0 | 200 | 16.4 min |
| slow | 4.6 uV | 195.010 us | 0 | 200 | 16.1 min |
| fast | 10.7 uV | 195.005 us | 0 | 100 | 16.1 min |

The run times are wall times on a machine shared with other simulations.

The same deck on the previous netlist (tt, in a copy of the tree, with the wake state forced on its four flip-flops) gave START and a pulse at 188.0 us and no pulse on the ZP edge at 195 us, so sequence_errors = 2.

`tclsh tcl/flow.tcl` gives slack_slow_ns = 0.3848, slack_fast_ns = 0.0940 and violations = 0 (0.5945, 0.1803 and 0 before the change). The worst path at both corners is now the removal check of an enable register, from its own trigger through the clear gate. The flow's hold repair put a delay cell on each enable's output, on the path from one detector clock into the other side's trigger. The synthesised netlist in spice/ctrl.spice has no such cell. With the preset and clear arcs on and that cell in the path, the routed block's trigger-enable race has 0.476 ns of hold slack at fast and 1.280 ns at slow.

The whole-IP run was not repeated with the fix.

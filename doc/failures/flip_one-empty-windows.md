# One-flip deck: breakpoint windows that set no breakpoints

**Failed.** After the LX snubber went in, the trim search's one flip from rest at tt, code 3, stopped with "timestep too small" at 20.906 us, 11 ns before the pulse's end and inside what was meant to be a window of 2 ns steps. The accepted steps before the stop were 50 ns, the deck's ceiling, all through the window, and 0.05 to 18 ns in a 0.5 ns window added at the pulse's end.

**Cause.** The windows were PULSE sources with a pulse width of zero, which ngspice takes as "not given" and replaces with the run's stop time, so each source made one long pulse and placed no breakpoint inside the window. The flips of the earlier runs had gone through on the 50 ns ceiling alone. The segment stepper's own windows had the same source but hold their steps through the ceiling of each segment, so they were not affected, and the source is gone from them.

**Fix.** The one-flip deck runs through the segment stepper with a schedule: 50 ns steps, 2 ns over the 1.2 us round the START edge, 2 ns from the one-shot's ramp at 0.56 V to PULSE's fall, then 0.5 ns for 300 ns while the switch turns off and 2 ns for 1.5 us more. At tt, code 3 (schematic, hand run) the flip reads 80.54 % with a pulse of 18.931 us against the pulse generator's 18.917 us, in 47 s of CPU. Breakpoint sources with a width of their own (the first try of the fix, 2 ns edges with 2 ns width) gave 80.54 % too, but took 81 s, because ngspice shortens the step after every breakpoint.

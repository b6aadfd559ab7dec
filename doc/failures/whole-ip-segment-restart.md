# Segment restarts: node voltages with uic, and the inductor's current

**Failed.** The first segment stepper restarted each segment from the node voltages the last one wrote with `wrnodev`, given back as `.ic` lines, with `uic` on the tran line as the plan has it. Every restart of the whole IP then stopped at its initial time point with "timestep too small", at each corner.

**Cause.** `wrnodev` writes the circuit's nodes, and with `uic` every node it does not name starts at zero. The kit's PSP103 transistors and r3_cmc resistors have internal nodes of their own that `wrnodev` leaves out, so each device started with its internal nodes at ground and its terminals at their old voltages, which is a state no step can leave. Without `uic`, `.ic` pins the named nodes only while the operating point is solved, so the internal nodes settle to match, and the run then starts from the state the last segment ended in. An inductor's `ic=` is honoured only with `uic`, so its current has to come in another way.

**Fix.** A restart solves the operating point with every named node held at its `.ic` value. Each top-level inductor is split in the restart's netlist: the inductor itself, then a behavioural source that carries the recorded current while the operating point is solved (time = 0) and acts as a 1 mOhm link afterwards. The first step of each segment is at most 10 ns, because a segment can begin in the middle of an edge. The seam test in tests/segment.test runs a quiet millisecond of the whole IP straight through and with a seam in the middle, and the two agree on VS, VDD, VREF and the Rdy comparator's output within 1 mV. The one-flip deck has a seam inside each pulse, where the one-shot's ramp passes 0.56 V with current in the inductor, and at tt, code 3, it reads 80.54 %, as the same deck did in one run with breakpoint sources (schematic, hand runs).

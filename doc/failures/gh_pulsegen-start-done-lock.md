# gh_pulsegen: START and DONE locked each other

**Failed.** In a whole-IP run START rose 10 us after DONE had risen and stayed high, and no pulse followed for the rest of the run. The first-cut one-shot armed itself only when it saw START low with no pulse running, and then fired on the next rising edge of START. The controller held START until DONE fell. Each side waited for the other.

**Fix.** The one-shot now fires on the level of START whenever it is idle, and the controller clears its trigger as soon as the pulse starts (DONE low). One detector edge therefore gives exactly one pulse, and an edge that comes while a pulse runs is dropped. A START that arrives before the one-shot is idle again is held until it is: a hold-off (node `hold`, a weak NMOS on 0.1 pF) blocks the set for a while after each pulse, so the timing node is empty and the forcing loop is parked before the next ramp starts.

**Hold-off too short.** The first hold-off lasted 85 ns at the fast corner. A START held across the end of a pulse then gave a second pulse 1.3 % shorter than the first at code 0, because the node between CC1 and RZ (34 ns time constant) had not settled. We lengthened the hold-off to 250, 370 and 660 ns at fast, tt and slow. In `benches/pulsegen.sp` the second pulse now starts with vc below 8 uV at every code and corner.

In `benches/ctrl.sp` the controller and the one-shot run together on transistors. A detector edge derived from DONE reaches the controller about 8 ns after the second pulse ends, and START rises 8 to 9 ns after that end. The third pulse follows 250 to 660 ns after the second ends and is as long as the first to within 0.03 %.

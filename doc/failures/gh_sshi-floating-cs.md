# gh_sshi: common source floating while the switch is off

**Failed.** Whole-IP decks that bring VS up with the transducer still (the quiescent deck, and the new below-Rdy deck) stopped with "timestep too small". At tt the below-Rdy deck stopped at 15.6 ms with VS at 1.2 V. A hand run under the Newton probe named the extracted SSHI driver: first a 0.25 A residual in x275 (an NMOS of the floating stage with its drain at -3.3 V), then 102.7 V on the source of x297. The quiescent deck had stopped at the same devices.

**Cause.** Nothing held cs, the common source of the two switch devices and the floor of the floating driver, while the switch is off. Its only ties were the 60 pF bootstrap capacitor to bst and junction leakage. As VS rose, bst followed it through the refresh diode and dragged cs up with it, so the floating latch and inverters decided with almost no supply across them.

**Fix.** MCS, a diode-connected hv NMOS of 0.5/20 um from cs to ground. It holds cs within a threshold of ground while the switch is off and passes a few uA at most while cs rides up during a flip. When cs sits below ground after a flip it is off. The block is redrawn with it (DRC clean, LVS matched), and the below-Rdy deck now runs at tt, slow and fast (0.164, 0.098 and 0.286 uA).

Design review findings
======================

These are the faults that two readings of the plan found, each worked through as a concrete failing case, the first before any design work and the second while the first cut was built. The table keeps every finding with its severity, what was done about it and the run that covers it. Figures in the last column are from the schematic at the typical corner unless the row says otherwise, and name the run that made them. Runs not yet built are named as such and are on the pending list.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 16 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - 0
     - A network that becomes a full bridge only by closing switches cannot multiply, because every DC path from ground to storage crosses one low and one high diode. At V_OC = 1.2 V it gives at most V_OC - 2 V_D.
     - fatal
     - Links K_G, K_M and K_C conduct in mode 1 with no supply, driven by the VBOOT and VNEG micro-pumps from the transducer swing, and open at Rdy.
     - ``coldstart`` (rows cold_start_time, function_tt); ``pump`` block bench
     - ``pump`` (bridge alone, 0.3 uA drawn): VS reaches 1.6 V at 0.257 s, so the links conduct unpowered. ``coldstart`` stops in ngspice at the Rdy decision (247 ms) and prints nothing, on the pending list.
   * - 1
     - The pump current was budgeted too high. Through C_P each half cycle must first swing VS/4 + V_D per stage, so the pump gives f C_P (V_OC - V_D - VS/4), too little at the slow corner.
     - fatal
     - Diodes of W/L = 3000 (D1 1350/0.45 um, D2 to D4 1200/0.4 um), below-Rdy draw of the IP kept near 0.3 uA, load switched on by RDY.
     - ``coldstart`` at slow; ``bridge`` bench (vd_v)
     - ``bridge``: vd_v = 0.359 V at 10 uA (0.438 V at slow). ``pump`` at slow: 0.302 s to 1.6 V. The whole-IP cold start does not run through (pending).
   * - 2
     - K_C with its gate at ground cannot carry the stage-2 clamp current while its source is at 0.3 V, so stage 2 never pumps at the slow corner.
     - fatal
     - VNEG micro-pump drives the K_M and K_C gates to about -1 V. Only p+ junctions in n-wells touch VNEG. LINKOFF_B pulls VNEG to VS at Rdy.
     - ``coldstart`` at slow; ``pump`` block bench
     - ``pump`` at slow reaches 1.6 V at 0.302 s with VNEG past -0.5 V at 24 ms. Whole-IP run pending.
   * - 3
     - After the hand-over CB rides on VP with its mode-1 charge and K_C sees 4.3 V with no gate voltage that holds it off.
     - serious
     - S_B shorts CB at the hand-over, and K_C is a back-to-back pair whose gate is tied to its common source in mode 2.
     - ``flip`` (max_vds_v); the bridge's own mode-2 check
     - the bridge's own mode-2 check (a development deck, not committed): K_C peak current 27 nA with its gate within 7 mV of its common source; no whole-IP figure.
   * - 4
     - An SSHI switch with its gate at ground turns on from the low pin at -V_D and takes the bridge current between flips.
     - fatal
     - Floating gate drive on the common source; off means gate shorted to the common source.
     - ``flip``, ``quiescent``
     - no run shows it yet: ``flip``'s steady-state cycle and ``quiescent`` stop in ngspice (pending).
   * - 5
     - With the gate at VS the pair cuts off once the rising pin passes VS - V_th, which caps the flip near 56%.
     - fatal
     - Bootstrap cap_cmim refreshed to VS between flips holds V_GS at VS through the flip.
     - ``flip`` (flip_efficiency), ``coldstart`` (function_tt)
     - ``flip`` one-flip run: 81.4 % at code 4 with VS = 2.5 V; the block designer's deck with a stand-in bridge gave 79.2 % at VS = 1.6 V.
   * - 6
     - Mode switches driven from 0 to VS cannot pass nodes at VS as NMOS, and short the multiplier in mode 1 as PMOS with the gate at ground.
     - fatal
     - PMOS switches whose gates are held at their higher terminal while unpowered and pulled down on MODE2. NMOS beside them only on pins that never go below ground in mode 1. S_P has no n+ on VP at all and gets its gate from a bootstrap on VP.
     - ``coldstart``, ``flip``
     - ``pump`` shows VP no lower than -0.53 V in mode 1 and VS at 1.6 V at 0.257 s; the mode-2 shorts were checked in the bridge's own deck only.
   * - 7
     - A pulse that ends early cuts up to 11 mA in the inductor and LX flies until a junction breaks down.
     - serious
     - Catch diodes from GND to LX and from LX to VS. The controller holds START off while a pulse runs and drops MODE2 only when no pulse is running.
     - ``flip`` trim search at code 0 (the shortest pulse); the logic bench is not built yet
     - ``flip`` one-flip run at code 0, the shortest pulse, reads 30.1 % and completes (junction breakdown is not modelled); ``ctrl`` shows START cleared by DONE. The logic bench is pending.
   * - 8
     - At VS = 3.0 V the pins reach VS + V_D and the open SSHI pair holds VS + 2 V_D, above the 3.3 V rating.
     - serious
     - Benches print the largest device voltage. Stacking is not done in the first cut, and the devices above 3.3 V are on the pending list.
     - ``flip`` at the fast corner (max_vds_v); a vibrating run at VS = 3.0 V is not built yet
     - block runs at VS = 3.0 V give up to 4.15 V (pending, overstress).
   * - 9
     - A beta-multiplier current goes as T/R, so a one-shot timed by it spans too much over corners for a plus and minus 21% trim.
     - serious
     - Starve current from VREF across rppd, eight codes over plus and minus 35% in 10% steps.
     - ``pulsegen`` block bench, ``flip`` trim search at every corner
     - ``pulsegen``: 19.97 us at code 4 and tt; best flip codes 4, 2 and 6 at tt, slow and fast.
   * - 10
     - A zero-crossing comparator that trips at 0 V fires after the transducer has lost V_D or more.
     - serious
     - The detector senses the slope of each pin and trips at its peak, which is the end of conduction when the bridge conducts.
     - ``flip`` (harvested_power), ``coldstart`` (function_tt)
     - the block designer's detector runs lose 21 to 27 mV before tripping at tt; no whole-IP harvest figure (pending).
   * - 11
     - The flip rows carried no storage level, so the slow and fast corners would run them at 1.4 and 3.0 V.
     - serious
     - The locked flip, power, quiescent and agreement rows hold VS at 2.5 V.
     - the locked limits
     - the locked limits hold VS at 2.5 V for these rows.
   * - 12
     - Enabling the LDO late pulls 120 nC out of 470 nF at once and drops VS under the falling threshold.
     - serious
     - The LDO runs in dropout through mode 1, so VDD tracks VS.
     - ``coldstart`` (cold_start_vdd)
     - ``coldstart`` up to its stop at 247 ms: VDD sat at 1.202 V before Rdy; the 20 ms after Rdy are not simulated (pending).
   * - 13
     - With a 1 uA load on VDD from zero charge the pump gives less than it needs at the slow corner and Rdy never rises.
     - fatal
     - The 1 uA system load is connected by RDY, as a power-good output is used.
     - ``coldstart`` at slow

     - ``coldstart`` switches the 1.2 MOhm load on RDY; the run stops at the Rdy decision (pending).
Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 16 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result at tt
   * - R1
     - In mode 2 with the transducer discharged (at Rdy, or when vibration resumes at VS = 2.5 V) the bridge does not conduct, so a detector that trips near the conduction level never starts the first flip and the swing never grows.
     - fatal
     - The zero-crossing detector trips on the peak of each pin, whether the bridge conducts or not.
     - ``coldstart`` (function_tt) for the case at Rdy; the resume run at VS = 2.5 V is not built yet
     - not shown in the whole IP (pending, resume_run).
   * - R2
     - If DONE is only an end-of-pulse strobe, MODE2 waits forever when Rdy falls without vibration, the links stay open, and the multiplier cannot restart the chip.
     - serious
     - DONE is a level, high whenever no pulse runs, and MODE2 falls at once in that state.
     - a transistor-level check of the controller; the logic bench is not built yet
     - ``ctrl`` on the standard-cell transistors: with DONE high and no zero crossing, MODE2 falls within 1 ns of RDY; with a pulse running it waits for DONE (sequence_errors = 0).
   * - R3
     - The bootstrap node of the SSHI driver reaches about 2 VS + V_D (6.5 V at VS = 3.0 V) while the budget stops at 3.8 V, and no bench vibrates at VS = 3.0 V.
     - serious
     - Not fixed in the first cut. The budget and the run are on the pending list.
     - a vibrating mode-2 run at VS = 3.0 V is not built yet
     - open (pending, stress_3v0 and overstress).

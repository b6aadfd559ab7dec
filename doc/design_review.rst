Design review findings
======================

The plan was reviewed twice before and while the first cut was built. The table keeps every finding with its failing case, its severity, what was done about it, and the run that covers it. Figures in the last column are from the schematic at the typical corner unless the row says otherwise, and name the run that made them. Runs not yet built are named as such and are on the pending list.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - A network that becomes a full bridge only by closing switches cannot multiply, because every DC path from ground to storage crosses one low and one high diode. At V_OC = 1.2 V it gives at most V_OC - 2 V_D.
     - fatal
     - Links K_G, K_M and K_C conduct in mode 1 with no supply, driven by the VBOOT and VNEG micro-pumps from the transducer swing, and open at Rdy.
     - ``coldstart`` (rows cold_start_time, function_tt); ``pump`` block bench
   * - 1
     - The pump current was budgeted too high. Through C_P each half cycle must first swing VS/4 + V_D per stage, so the pump gives f C_P (V_OC - V_D - VS/4), too little at the slow corner.
     - fatal
     - Diodes of W/L = 3000 (D1 1350/0.45 um, D2 to D4 1200/0.4 um), below-Rdy draw of the IP kept near 0.3 uA, load switched on by RDY.
     - ``coldstart`` at slow; ``bridge`` bench (vd_v)
   * - 2
     - K_C with its gate at ground cannot carry the stage-2 clamp current while its source is at 0.3 V, so stage 2 never pumps at the slow corner.
     - fatal
     - VNEG micro-pump drives the K_M and K_C gates to about -1 V. Only p+ junctions in n-wells touch VNEG. LINKOFF_B pulls VNEG to VS at Rdy.
     - ``coldstart`` at slow; ``pump`` block bench
   * - 3
     - After the hand-over CB rides on VP with its mode-1 charge and K_C sees 4.3 V with no gate voltage that holds it off.
     - serious
     - S_B shorts CB at the hand-over, and K_C is a back-to-back pair whose gate is tied to its common source in mode 2.
     - ``flip`` (max_vds_v); the bridge's own mode-2 check
   * - 4
     - An SSHI switch with its gate at ground turns on from the low pin at -V_D and takes the bridge current between flips.
     - fatal
     - Floating gate drive on the common source; off means gate shorted to the common source.
     - ``flip``, ``quiescent``
   * - 5
     - With the gate at VS the pair cuts off once the rising pin passes VS - V_th, which caps the flip near 56%.
     - fatal
     - Bootstrap cap_cmim refreshed to VS between flips holds V_GS at VS through the flip.
     - ``flip`` (flip_efficiency), ``coldstart`` (function_tt)
   * - 6
     - Mode switches driven from 0 to VS cannot pass nodes at VS as NMOS, and short the multiplier in mode 1 as PMOS with the gate at ground.
     - fatal
     - PMOS switches whose gates are held at their higher terminal while unpowered and pulled down on MODE2. NMOS beside them only on pins that never go below ground in mode 1. S_P has no n+ on VP at all and gets its gate from a bootstrap on VP.
     - ``coldstart``, ``flip``
   * - 7
     - A pulse that ends early cuts up to 11 mA in the inductor and LX flies until a junction breaks down.
     - serious
     - Catch diodes from GND to LX and from LX to VS. The controller holds START off while a pulse runs and drops MODE2 only when no pulse is running.
     - ``flip`` trim search at code 0 (the shortest pulse); the logic bench is not built yet
   * - 8
     - At VS = 3.0 V the pins reach VS + V_D and the open SSHI pair holds VS + 2 V_D, above the 3.3 V rating.
     - serious
     - Benches print the largest device voltage. Stacking is not done in the first cut, and the devices above 3.3 V are on the pending list.
     - ``flip`` at the fast corner (max_vds_v); a vibrating run at VS = 3.0 V is not built yet
   * - 9
     - A beta-multiplier current goes as T/R, so a one-shot timed by it spans too much over corners for a plus and minus 21% trim.
     - serious
     - Starve current from VREF across rppd, eight codes over plus and minus 35% in 10% steps.
     - ``pulsegen`` block bench, ``flip`` trim search at every corner
   * - 10
     - A zero-crossing comparator that trips at 0 V fires after the transducer has lost V_D or more.
     - serious
     - The detector senses the slope of each pin and trips at its peak, which is the end of conduction when the bridge conducts.
     - ``flip`` (harvested_power), ``coldstart`` (function_tt)
   * - 11
     - The flip rows carried no storage level, so the slow and fast corners would run them at 1.4 and 3.0 V.
     - serious
     - The locked flip, power, quiescent and agreement rows hold VS at 2.5 V.
     - the locked limits
   * - 12
     - Enabling the LDO late pulls 120 nC out of 470 nF at once and drops VS under the falling threshold.
     - serious
     - The LDO runs in dropout through mode 1, so VDD tracks VS.
     - ``coldstart`` (cold_start_vdd)
   * - 13
     - With a 1 uA load on VDD from zero charge the pump gives less than it needs at the slow corner and Rdy never rises.
     - fatal
     - The 1 uA system load is connected by RDY, as a power-good output is used.
     - ``coldstart`` at slow

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In mode 2 with the transducer discharged (at Rdy, or when vibration resumes at VS = 2.5 V) the bridge does not conduct, so a detector that trips near the conduction level never starts the first flip and the swing never grows.
     - fatal
     - The zero-crossing detector trips on the peak of each pin, whether the bridge conducts or not.
     - ``coldstart`` (function_tt) for the case at Rdy; the resume run at VS = 2.5 V is not built yet
   * - R2
     - If DONE is only an end-of-pulse strobe, MODE2 waits forever when Rdy falls without vibration, the links stay open, and the multiplier cannot restart the chip.
     - serious
     - DONE is a level, high whenever no pulse runs, and MODE2 falls at once in that state.
     - a transistor-level check of the controller; the logic bench is not built yet
   * - R3
     - The bootstrap node of the SSHI driver reaches about 2 VS + V_D (6.5 V at VS = 3.0 V) while the budget stops at 3.8 V, and no bench vibrates at VS = 3.0 V.
     - serious
     - Not fixed in the first cut. The budget and the run are on the pending list.
     - a vibrating mode-2 run at VS = 3.0 V is not built yet

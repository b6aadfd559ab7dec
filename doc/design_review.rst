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
     - Catch diodes from GND to LX and from LX to VS. The controller holds START off while a pulse runs. Since the review of the first cut MODE2 falls on RDY alone, and the one-shot is reset by the same RDY, so a running pulse ends within a few nanoseconds of it.
     - ``flip`` trim search at code 0 (the shortest pulse); the logic bench is not built yet
     - ``flip`` one-flip run at code 0, the shortest pulse, reads 30.1 % and completes (junction breakdown is not modelled); ``ctrl`` shows START cleared by DONE. The logic bench is pending.
   * - 8
     - At VS = 3.0 V the pins reach VS + V_D and the open SSHI pair holds VS + 2 V_D, above the 3.3 V rating.
     - serious
     - Benches print the largest device voltage. Stacking is not done in the first cut, and the devices above 3.3 V are on the pending list.
     - ``stress_path`` (bridge, SSHI and both shifters in mode 2 and flipping at VS = 3.0 V, every terminal pair of every MOS, schematic, ``make stress``; sources stand in for the controller, the one-shot and the LDO)
     - open (pending, overstress): 29 devices over 3.3 V at tt and fast, 30 at slow. The worst are the S_P gate pull-up MPUP, 6.83 / 6.88 / 6.75 V gate to drain at tt / slow / fast, because gp follows VP down to about -3.6 V while the gate sits at VS, and the SSHI pair and its driver, 5.9 V gate or drain to substrate, because the common source rides the high pin to 3.24 V during a flip. No shifter device is over.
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
     - ``coldstart`` (function_tt) for the case at Rdy; ``make resume`` (tcl/resume.tcl, a hand run outside the sign-off) for the case at VS = 2.5 V
     - At Rdy: function_tt met at every corner in the CI run of commit 06afcf3 (0.607 V at tt). Resumption, hand runs of commit 8e28f21 at tt, slow and fast on the schematic: mode 2 at a held 2.5 V, still for 200 ms while a bench 1 MOhm discharges C_P to within 16 mV, vibration back from zero amplitude over one period; no pulse while still, one pulse for each zero of the ramp (the first 515 to 647 us late, off the clamp) and at full amplitude, and 133.4, 96.9 and 132.7 uW into the storage over the last period. Not in the sign-off (pending, resume_run).
   * - R2
     - If DONE is only an end-of-pulse strobe, MODE2 waits forever when Rdy falls without vibration, the links stay open, and the multiplier cannot restart the chip.
     - serious
     - DONE is a level, high whenever no pulse runs. Since the review of the first cut MODE2 falls on RDY alone and the one-shot is reset by RDY, so nothing waits on DONE.
     - a transistor-level check of the controller; the logic bench is not built yet
     - ``ctrl`` on the standard-cell transistors with the one-shot: MODE2 falls 0.8 to 1.1 ns after RDY, also during a pulse, which ends 1.4 to 2.5 ns after RDY (sequence_errors = 0 at tt, slow and fast).
   * - R3
     - The bootstrap node of the SSHI driver reaches about 2 VS + V_D (6.5 V at VS = 3.0 V) while the budget stops at 3.8 V, and no bench vibrates at VS = 3.0 V.
     - serious
     - Not fixed in the first cut. The budget and the run are on the pending list.
     - a vibrating mode-2 run at VS = 3.0 V is not built yet
     - open (pending, stress_3v0 and overstress).

Review of the first cut
-----------------------

The first cut was read again as exported, with the whole-IP decks rerun by hand under the Newton probe, which is how findings 14 to 19 were seen. Findings 20 to 25 come from reading the netlists, benches and failure notes against the kit's model cards. Block figures below are from ``signoff sim`` or ``tclsh tcl/sim.tcl`` on the schematic. Whole-IP decks are run by the sign-off and, at the time of writing, still stop at the Rdy decision, so every row that needs one is on the pending list with a reason that starts with 'tool:'.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 16 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 14
     - Every whole-IP deck stops with "timestep too small" at its first decision. ngspice applies no Newton limiting to the kit's PSP103, so a decision taken inside one long step sends the iterates to NaN, and every retry starts from the NaN.
     - fatal
     - The decisions were made well posed where they were not (findings 15 to 19 and 23). At the Rdy site three circuit changes were tried and recorded, each moving the first wild iterate one stage further down the same event.
     - ``coldstart``, ``quiescent``, ``flip`` (cycle), ``stress``; failure note on the Rdy fan-out
     - not met: the cold start at tt still stops at the Rdy fan-out (pending, 'tool:').
   * - 15
     - The detector fires on common-mode motion of the pins, and each spurious edge starts a flip.
     - fatal
     - Two comparators on the slope of VP - VN, one for each sign, so a common move of both pins is rejected. No positive feedback.
     - ``zcd`` bench, rows zcd_common_mode_p and zcd_common_mode_n (20 mismatch samples), zcd_edges_p and zcd_edges_n
     - ``zcd``: no edge during a 1 V common move in 200 us and a 10 V/s drift, at tt, slow and fast and in 20 samples; 5 of 5 edges on the 200 Hz waveform.
   * - 16
     - START and DONE lock: the one-shot waits for a START edge while the controller waits for DONE to fall.
     - fatal
     - The one-shot fires on the level of START when idle, with a short hold-off after each pulse, and the controller clears its trigger when the pulse starts.
     - ``ctrl`` and ``pulsegen`` benches (a START that arrives while DONE recovers)
     - ``ctrl``: the START that arrives during the recovery gets its pulse, 247 to 665 ns later, as long as the first within 0.03 %.
   * - 17
     - RDY rises before VDD is good on a fast storage ramp.
     - serious
     - RDY needs VS past its threshold and VDD in its window (above 1.143 V, a second comparator on a tap of the feedback divider), decided in the VS domain. The window decision must stay good for about 1 ms (a 1.2 nA pull-up on 1 pF), so it waits out the reference's settling, and RDY is held low from HOLD, which the VDD-domain buffer cannot do at low VDD.
     - ``rdy_ramp`` bench, row rdy_waits_for_vdd
     - ``rdy_ramp`` (VS to 2.5 V in 100 us, schematic, ``signoff sim`` by hand): RDY passes 0.57 V with VDD at 1.189, 1.183 and 1.194 V at tt, slow and fast. Before the last fix it passed at 0.69 V (tt) and 0.89 V (slow). ``rdy`` on the 40 V/s triangle at tt gives 1.682 V rising and 1.358 V falling, with the LDO bias halved for the draw below Rdy.
   * - 18
     - Outputs of the VDD domain float while VDD is absent, and the level shifters' inputs with them.
     - serious
     - Each shifter has a HOLD input from the LDO (VS domain, high until VDD is good) that forces OUT low and OUT_B high. RDYVS, the VS-level Rdy, comes from the LDO, so the third shifter is gone.
     - ``rdy_ramp`` (HOLD), the cold start below Rdy
     - ``rdy_ramp``: HOLD high until VDD is in its window, then low (below 10 nV at 2.9 ms). No whole-IP run below Rdy reaches Rdy (pending).
   * - 19
     - VREF overshoots to 1.5 V at start-up, and the LDO would drive VDD toward 3 V for that time.
     - serious
     - The start-up kick is released by the loop's own current sensed on PG, so it cannot carry the mirror past its operating point.
     - ``ref_start`` (vref_peak_fast_v, vref_peak_slow_v), rows reference_no_overshoot and reference_no_overshoot_slow_ramp
     - ``ref_start``: VREF peaks at 0.6025, 0.6019 and 0.6033 V on the 100 us ramp at tt, slow and fast (2.0, 2.1 and 1.8 V before).
   * - 20
     - The trim search's one-flip deck feeds VDD and VREF from bench sources.
     - serious
     - The one-flip deck runs on the IP's own reference and LDO. MODE2 and the code pins stay bench levels behind source resistances, as the controller and the board hold them between flips.
     - ``flip``
     - hand run of the one-flip deck at tt, code 4, on the schematic: 77.1 %. In CI the trim search on the extracted core reaches its time limit (pending).
   * - 21
     - The pulse width does not track the LC half period over corners, so code 4 gives 47.7 % at slow.
     - improvement
     - Not done in this round.
     - ``flip`` (eff_fixed_pct, stretch)
     - open; the stretch row is printed.
   * - 22
     - The detector rests high on a fair share of dice, because its mirrors mismatch by more than the keeper that holds it low.
     - fatal
     - An intended offset of 2.4 nA against a 19 nA tail (about 9 mV at the pair), with pair and mirrors sized so one sigma is about a sixth of it.
     - ``zcd`` row zcd_rest (20 mismatch samples)
     - ``zcd``: no sample rests high; a DC sweep with 40 seeds put the trip at 1.03 nA of differential current, sigma 0.17 nA.
   * - 23
     - The one-shot's latch and the controller's MODE2 flip-flop have no power-up reset, and PULSE can reach the switch in mode 1.
     - fatal
     - Both are reset while RDY is low, MODE2 is cleared by RDY alone, and PULSE is the latch output gated by MODE2.
     - ``pulsegen`` and ``ctrl`` benches starting with every latch forced set and RDY low
     - ``ctrl``: MODE2, START and PULSE fall at once and stay low until RDY. A whole-IP cold start with the latch forced set does not reach Rdy (pending).
   * - 24
     - Gate oxides over 3.3 V at VS = 3.0 V that no bench looks at (the S_N and S_B gate pull-downs, MCP).
     - serious
     - Not done in this round.
     - ``stress_path`` (probes gn, gb and gp with every other node of the power path)
     - open (pending, overstress): MPDN and MPDB stay under 3.3 V in that run, but MCP reaches 3.89 / 3.93 / 3.81 V drain to source and MPUB 3.67 / 3.71 / 3.61 V gate to source at tt / slow / fast.
   * - 25
     - The pulse generator's forcing loop has about 13 degrees of phase margin.
     - serious
     - A 10 kOhm rppd in series with CC1 (now 3.4 pF) puts a zero on the rs pole.
     - ``pulsegen_loop`` (pm_deg), row pulsegen_stability
     - ``pulsegen_loop``: 64.2, 66.3 and 62.7 degrees at tt, slow and fast (12.5 to 13.7 before).
   * - 26
     - Below Rdy the IP draws 0.36 uA at the fast corner (VS just below 1.6 V), over the 0.3 uA of the cold-start budget, because the held-off detector keeps its mirrors running and the LDO's bias is larger than its job needs.
     - serious
     - The detector's bias line is opened and parked while it is held off, with its IBIAS pin held at ground. The LDO's bias sink from the reference is halved and the VS divider is twice as long.
     - ``below_rdy`` (whole IP, VS held at 1.55 V, transducer still), project row below_rdy_draw
     - ``below_rdy``: 0.164, 0.098 and 0.286 uA at tt, slow and fast (``signoff sim`` by hand, schematic and extracted core).
   * - 27
     - Whole-IP decks that bring VS up with the transducer still stop in the extracted SSHI driver (probe: 102.7 V on x297 at 15.6 ms in the below-Rdy deck at tt), because the switch's common source floats while the switch is off.
     - serious
     - A diode-connected 0.5/20 um hv NMOS from cs to ground holds it within a threshold of ground; the switch is redrawn with it.
     - ``below_rdy`` at every corner, and the quiescent deck
     - ``below_rdy`` runs to its end at tt, slow and fast.
   * - 28
     - The SSHI switch powers up on when VS comes up fast before VDD, because the reset side of its floating latch is driven from the VDD domain.
     - fatal
     - HOLD from the LDO (VS level, high until VDD is good) also drives the latch's reset stack, so the switch is held off whenever VDD is absent. Two 10 MOhm pulls hold the latch off while its own supply is below a threshold.
     - the steady-state deck's VS ramp, watched under the probe's clamp (a look, not a figure); ``sshi`` and the one-flip deck for the unchanged switch
     - switch held off through the ramp in the clamped look; the cold start at tt ran to the Rdy fan-out at 0.2389 s instead of stopping at 19.4 ms (hand run before the reset moved to HOLD); ``sshi``: 3.823 Ohm at tt, 3.401 Ohm at fast and 3.0 V; one flip at code 4, extracted core: 76.9 % at tt, 75.2 % at fast.
   * - 36
     - The loop bench omitted the divider's 7 kHz pole: 35.8 degrees at slow, 3.0 V, 10 uA.
     - serious
     - 1.6 pF across the upper divider leg; loop opened at XMNF's gate.
     - ``ldo_loop``, ldo_stability
     - 67.6 degrees at tt, 62.4 at slow.

Review of the whole-IP benches
------------------------------

The numbers in this section are those of the review that found the faults (findings 26 to 35 of the plan's review). Findings 27, 34 and 35 concern the power path's device voltages and are not repaired yet. Rows 26 to 28 of the sections above are the project's own and are not these.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 24 16 21

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - 26
     - Whole-IP decks stop with "timestep too small" wherever a decision or a junction comes on inside one long step, and the pending list blamed the tool at the Rdy fan-out.
     - fatal
     - Checkpointed segments (tcl/segment.tcl) with a decision table of the IP (tcl/wholeip.tcl): each decision is led by a slow node, short steps from the first try, and a stopped segment replayed from its own start state with 10, 5 and 2.5 ns steps over the stop. The Rdy comparator regenerates in about 2 us, and RDY follows RDYVS through a settling timer. The pending list says what was seen.
     - every whole-IP bench in ``signoff run``; tests/segment.test
     - Every whole-IP bench ran to its end at every corner and passed its sequence check in the CI run of commit 06afcf3, with 0 to 9 replayed segments each (coldstart 163, 187 and 189 segments at tt, slow and fast; the steady-state cycle 144, 156 and 166; quiescent 80). Until commit a9c1246 the cold starts and the cycle at fast failed that check, because its half periods had their edges on the current's zeros, where the flips belong (doc/failures/whole-ip-zero-windows.md); it now counts one pulse in a half period centred on each zero.
   * - 28
     - No bench runs the plain full bridge that must fail to start at 1.2 V.
     - serious
     - benches/plain_bridge.sp: D1 to D4 at their own sizes into 470 nF from the same transducer for 1.2 s, run first by the coldstart command.
     - row plain_bridge_no_start
     - 0.780, 0.620 and 0.980 V at tt, slow and fast in the CI run of commit 06afcf3 (met).
   * - 29
     - A missing or solver-cut pulse reads as a weak code in the trim search.
     - serious
     - Every flip run measures its own pulse and fails when it is missing or more than 5 % off the one-shot's width at that code, which its own deck gives. That deck itself cut pulses to 0.27 to 0.81 us in 50 ns steps and stopped at some pulse ends, so it now has 2 ns breakpoints round START and a 10 ns ceiling (doc/failures/flip_one-empty-windows.md for the one-flip deck).
     - the trim search prints each code's pulse beside the one-shot's width
     - Every code at every corner flipped with its pulse within 0.1 % of the one-shot's width in that run (for example 18.931 us against 18.922 us at tt, code 3).
   * - 30
     - The draw below Rdy is read 0.12 V under the fast corner's threshold, where it is lowest.
     - serious
     - below_rdy ramps VS at 1 V/s and averages the draw over the last millisecond before the Rdy comparator decides.
     - row below_rdy_draw
     - 0.161, 0.113 and 0.348 uA at tt, slow and fast in that run and in the CI run of commit 0f18a26; fast is over 0.3 uA (pending). A header that takes the controller's supply off below Rdy gave 0.259 uA at fast in a hand run, but the steady-state cycle then stopped where RDY releases the controller, so it was not kept (failure note on the draw near Rdy).
   * - 31
     - The whole-IP benches do not fit the CPU budget.
     - fatal
     - Windows sized to each decision, folded fingers in the extracted netlist, 50 us steps in mode 1, the steady-state cycle started near its steady state with six flips, the quiescent run still two periods after Rdy, the stretch cold start ended at Rdy, and the model's core flip only at 2.5 V.
     - CPU time printed by .ci/run and by each whole-IP bench
     - Not met: 9405 s (2.6 CPU hours) for the whole-IP benches and 13266 s for all of .ci/run in the CI run of commit 06afcf3, over the 2 and 3 hours of the budget (README, What it costs; pending row ci_cpu_time).
   * - 32
     - Absolute-time stimuli replay at every seam.
     - serious
     - Every stimulus in ``time + t0``, measures only on the stitched record, a seam test.
     - tests/segment.test (13 cases)
     - The 13 cases pass in the CI run of commit c01df3c; a quiet millisecond of the whole IP with and without a seam agrees within 1 mV on VS, VDD, VREF and the Rdy comparator's output.
   * - 33
     - Steps of 10 to 50 ns accept wrong decisions without a stop.
     - serious
     - 2 ns over each detector edge and each pulse end, 0.5 ns over the controller's response, a sequence check per decision group rerun at half the step when it fails, and one window per bench and corner rerun at half its step.
     - the whole-IP benches' sequence checks
     - The half-step rerun of one window per bench and corner gave the same crossings in every run. The sequence checks caught a missing flip after MODE2 in the quiescent run and a pulse cut to 12.29 us at slow in earlier runs. They also failed the cold starts on flips that came 10 to 100 us before the current's zero, which was the check's window placement, not a fault of the IP (mended, see row 26).

Crossed corners
---------------

The sign-off corners pair slow transistors with cold, low storage and high-value passives, and fast ones with hot, high storage and low-value passives. To see the pairings they leave out, we ran each block's shortest bench, on the schematic and without mismatch, at six crossings inside the specification's ranges: slow and cold at 3.0 V of storage, fast and hot at 1.4 V with VDD at 1.14 V, slow transistors with best-case passives, fast transistors with worst-case passives, and the two skewed corners. ``make crossed`` runs them and writes doc/crossed.md, which lists every figure beside its row's limit. It is a hand run and gates nothing.

The crossings run every bench the way the sign-off runs it. The LDO, loop, reference, Rdy-ramp and detector decks go through tcl/sim.tcl, which takes a deck that a decision stops again with its breakpoint gaps and largest step divided by 5, then by 20, and the below-Rdy bench runs in checkpointed segments.

In the run from commit b256790 every row of those benches was within its limit at every crossing except one. The draw below Rdy gave 0.3478 uA at ff_hot_1v4 (limit 0.3 uA), the same figure and cause as at the fast sign-off corner, and that row is on the pending list. The closest of the rest are the reference's start-up at 1.307 V (ss_bcs, limit 1.4 V), the peak of VREF at 0.6086 V (ss_bcs, limit 0.615 V), the detector's trip loss at 36.2 mV (ff_wcs, limit 50 mV) and the LDO's phase margin at 62.4 degrees (ss_cold_3v0, 3.0 V, 10 uA, limit 45). The bridge's pump reaches 1.6 V in 0.222 to 0.302 s, and the one-shot's width at code 4 spans 17.2 to 26.1 us, which the trim code takes up. The detector deck was rerun with denser steps at four crossings, the reference and LDO decks at two each and the Rdy-ramp deck at one.

In its first pass the detector deck stopped at four crossings and the Rdy-ramp deck at fs, at decisions taken inside one long step between their windows of short steps. Both now go through tcl/block.tcl in the sign-off as well, which also let the detector's mismatch samples 8 and 12 run through. Two earlier bench failures at crossings, the LDO loop deck without an operating point at ss_bcs and the controller bench's windows at ff_wcs, were mended in the run from commit 3f09cc6. Each of these has a note in doc/failures.

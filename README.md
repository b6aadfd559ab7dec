# gustharvest

gustharvest is a cold-start rectifier IP for a piezoelectric transducer on IHP SG13G2. From a transducer whose open-circuit amplitude V_OC is 1.2 V it builds its own 1.2 V supply, which a passive full bridge cannot do below about 2.4 V. It does this with a two-mode reconfigurable rectifier. With every mode switch open, as it is while unpowered, the four bridge diodes and four off-chip 100 nF capacitors form a two-stage voltage multiplier (mode 1). When the storage reaches 1.6 V the LDO raises RDY, the mode-1 links open, and level-shifted switches turn the same diodes into a full bridge (mode 2). A synchronized switch on an off-chip inductor (SSHI) then flips the transducer voltage at every zero crossing of its current.

The transducer is modelled as a 200 Hz current source with C_P = 40 nF. The inductor is 1 mH with a Q of 10, storage runs from 1.4 to 3.0 V on 470 nF, and the IP works from 0 to 70 C. VS must come up from zero as the IP charges it. A charged store switched onto VS leaves VDD above its window, with no load, for up to seconds, because the LDO cannot sink current and only its feedback divider discharges C_DD.

## Block diagram

```
 transducer           off chip                      gustharvest
 (I source, C_P)      CA, CB, CC, CD 100 nF
   VP, VN  ---------> X, YB, M, R ------------> bridge (D1..D4, S_P S_N S_O S_G S_B,
   VP -- L 1 mH -- LX ------------------------> sshi    K_G K_M K_C, VBOOT, VNEG)
                                                  |           |
   VS (470 nF) <--------------------------------+-+           |  MODE2, LINKOFF
   VS --> reference --VREF, bias--> ldo --> VDD (100 nF), RDY |  (levelshift x2,
                        |                  |        |         |   held by HOLD)
                        +--> pulsegen <--START-- ctrl --------+
                               |  PULSE    |        ^
                               +--> sshi   |        +-- ZP, ZN -- zcd (VP, VN)
                                           +-- RDYVS (enable), HOLD
```

| block | file | what it is |
|---|---|---|
| bridge | xschem/gh_bridge.sch | D1 (hv NMOS diode) and D2 to D4 (hv PMOS diodes) of W/L = 3000, the five mode switches, the three mode-1 links and the two micro-pumps that power them |
| reference | xschem/gh_reference.sch | self-biased beta multiplier with vertical PNPs for the CTAT term, VREF = 0.6 V, a 7.5 nA bias sink for the LDO and a 15 nA one for the detector; its start-up kick is released by the loop's own current, so VREF cannot overshoot |
| ldo | xschem/gh_ldo.sch | single-stage OTA, hv PMOS pass device with 100 nF off chip, a feedback divider of about 54 MOhm with 1.6 pF across its upper leg so that it stays flat through the loop's crossover, hysteretic Rdy comparator (1.6 V rising, 1.4 V falling) and a VDD window comparator (1.143 V); RDY needs both, the window must read good for about 2 ms, and RDY is also given in the VS domain (RDYVS), with HOLD high until VDD is good. RDY follows RDYVS after a settling timer of 0.55 to 0.93 ms, so the detector has settled before the controller sees it, and falls with it |
| zcd | xschem/gh_zcd.sch | one side for each pin with two paths: a slope comparator (8 pF differentiators into a 19 nA pair) trips on the turn of a pin that is off its clamp, and a replica of the bridge's high diode arms the side while its clamp carries more than about 13.5 uA and trips once that current has fallen below it; each trip blocks both slope paths until their pins have stopped falling, so each half period gives one edge; held off until RDYVS, with its bias opened and its nodes parked, so it draws nothing below Rdy |
| pulsegen | xschem/gh_pulsegen.sch | one-shot timed by VREF across rppd into a 3-bit cap_cmim array (CODE), fired by the level of START when idle, reset while RDY is low, PULSE gated by MODE2 |
| levelshift | xschem/gh_levelshift.sch | VDD to VS shifter, output held low by HOLD until VDD is good |
| sshi | xschem/gh_sshi.sch | two 1 mm hv NMOS with a common source, floating latch and driver on a 60 pF bootstrap capacitor; the latch is held off by HOLD while VDD is not good and by two 10 MOhm pulls at any supply, and the common source is held near ground while the switch is off |
| ctrl | rtl/ctrl.sv | event-driven mode sequencer and flip trigger, reset while RDY is low, synthesised to sg13g2 standard cells (spice/ctrl.spice, generated) |
| top | spice/gh_top.spice | the blocks wired together with estimated wire loads between them |
| core layout | layout/*.tcl | the bridge, the SSHI switch and the level shifter drawn in Magic from Tcl with the kit's device generators (doc/layout.png, made by doc/layout_png.py) |

## Pins

| pin | direction | function |
|---|---|---|
| VP, VN | analog | transducer |
| LX | analog | inductor, which sits between VP and LX |
| X, YB, M, R | analog | pump capacitors CA (VP-X), CB (X-YB), CC (M-VS), CD (R-GND) |
| VS | supply | storage, 1.4 to 3.0 V in operation |
| VDD | supply out | 1.2 V from the LDO, with C_DD = 100 nF off chip |
| GND | supply | ground |
| CODE2..CODE0 | static input | flip pulse trim, 8 codes over plus and minus 35% of the half period at the typical corner |
| RDY | output | power good, VDD level |

## Results

The figures below are from the CI run on a clean clone of commit 06afcf3 (`bash .ci/run` with an empty HOME, 2026-12-22, on 8 cores with nothing else running, 1984 s of wall time and 13266 s of CPU time), read from build/signoff/*/report.json and the run folders. The three drawn blocks (bridge, SSHI switch, level shifter) are simulated from their extracted layouts in every bench that uses them, and every other block from its schematic. Verdicts: `SIGNOFF PASS` for gh_bridge, gh_sshi and gh_levelshift. For gustharvest that run ended `SIGNOFF FAIL`, 37 of its 39 spec items passed, 3 of 3 faults caught: below_rdy_draw failed at fast, as the pending list says, and the pending row of the stretch row flip_efficiency_fixed_code was refused because nothing failed under it (the sign-off prints a stretch row's miss as a note). That row has since been replaced by a row of the project's own. Since that run, this README, the datasheet, the review table, the failure notes and the pending list have changed, the resume run was added as a hand run outside the sign-off, the whole-IP commands print their stepper counts through one procedure and the quiescent run takes its set-up from one shared with the resume run; no circuit and no bench deck of the sign-off changed. The datasheet (doc/datasheet/datasheet.md, made by `make datasheet` from that run) has the whole table and its plots.

Every whole-IP bench runs to its end at every corner and passes its own sequence check: one pulse for each zero of the transducer current after mode 2 begins, counted in a half period centred on that zero, each pulse within 5 % of the one-shot's width, MODE2_VS after LINKOFF_VS and the switch's latch at rest after each pulse. Up to commit a9c1246 the check counted half periods whose edges lay on the zeros, so a flip a few microseconds before its zero counted in the half period before, and the cold starts and the cycle at fast failed it (doc/failures/whole-ip-zero-windows.md). The flips on the clamp still come early where the clamp current is small: 10 to 87 us before the zero at tt and 103 to 206 us at fast at V_OC = 1.2 V.

| row | limit | tt | slow | fast | view |
|---|---|---|---|---|---|
| cold_start_time | at most 1 s | 0.2334 s | 0.2881 s | 0.2024 s | schematic and extracted core |
| cold_start_vdd | at most 5 % | 1.044 % | 0.992 % | 1.545 % | schematic and extracted core |
| function_tt, function | at least 0.3 V | 0.607 V | 0.386 V | 0.756 V | schematic and extracted core |
| cold_start_1v0 (stretch) | at most 1 s | 0.3629 s | | | schematic and extracted core |
| plain_bridge_no_start | at most 1.6 V | 0.780 V | 0.620 V | 0.980 V | schematic |
| vdd_regulation | at most 5 % | 1.318 % | 1.413 % | 1.44 % (worst, 1.4 V, 10 uA) | schematic |
| vdd_regulation_mismatch | at most 5 % | 3.17 % over 20 samples | | | schematic |
| ldo_stability | at least 45 deg | 67.6 deg | 62.4 deg (worst, 3.0 V, 10 uA) | 70.6 deg | schematic |
| reference_startup | at most 1.4 V | 1.141 V | 1.281 V | 0.946 V | schematic |
| flip_efficiency | at least 70 % | 80.551 % (code 3) | 79.406 % (code 2) | 79.967 % (code 5) | extracted core |
| harvested_power | at least 60 uW | 134.5 uW | 132.8 uW | 134.8 uW | extracted core |
| flip_efficiency_fixed_code (stretch) | at least 70 % | 76.8 % | 33.5 % (missed) | 75.3 % | extracted core |
| quiescent_power | at most 3.5 uW | 0.513 uW | | | schematic and extracted core |
| power_gain | at least 3x | 12.11x | 7.08x | 9.23x | model |
| model_agreement | at most 3 pp | 2.01 pp | 1.59 pp | 0.67 pp | model against the extracted core |
| logic_bench, logic_reset | 0 | 0 and 0 | | | RTL and synthesised netlist |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.385 and 0.094 ns | | | routed layout |
| logic_route | 0 | 0 | | | routed layout |

The LDO's phase margin is measured with the loop opened at the gate of the pair's feedback input (XMNF), so the feedback divider is inside the loop. At slow and fast the model's figures come from block decks that the sign-off reran with denser steps where a decision stopped them. The LDO, reference, Rdy-ramp and detector decks are run the same way: a run that a decision stops is taken again with its breakpoint gaps and its largest step divided by 5, then by 20. In that run detector samples 8 and 12 went through on their second rerun, and every other detector run on its first pass. The whole-IP benches' counts are in the table under "What it costs" below.

The project adds rows of its own on the repaired blocks, judged in the same run.

| row | limit | figure | worst case |
|---|---|---|---|
| rdy_waits_for_vdd | VDD at least 1.14 V when RDY passes 0.57 V | 1.197 V | every corner |
| zcd_edges_p, zcd_edges_n | exactly 5 edges | 5 and 5 | every corner |
| zcd_trip_lag | at most 50 us | 7.56 us | fast (a trip on the clamp) |
| zcd_trip_loss | at most 50 mV | 33.9 mV | fast (a trip off the clamp, 129 to 133 us after the current's zero) |
| zcd_edges_per_half, zcd_trip_every_half, zcd_enable_edges | 1, 1 and 0 | met | every corner |
| the same and zcd_common_mode_p, zcd_common_mode_n, zcd_rest with 20 mismatch samples | | met in every sample, trip lag on the clamp up to 38.3 us (sample 9) | tt |
| reference_no_overshoot, reference_no_overshoot_slow_ramp | at most 0.615 V | 0.6035 V | fast |
| pulsegen_stability | at least 45 deg | 62.7 deg | fast |
| below_rdy_draw | at most 0.3 uA | 0.3478 uA | fast (0.161 at tt, 0.113 at slow) |

The drawn blocks pass DRC (the kit's KLayout deck) and LVS (netgen). Each also meets one row on the block alone, measured on its extracted netlist.

| block | row | limit | figure, worst |
|---|---|---|---|
| gh_levelshift | levelshift_delay | at most 50 ns | 11.47 ns at slow |
| gh_sshi | sshi_on_resistance | at most 5 Ohm | 4.02 Ohm at fast |
| gh_bridge | bridge_diode_drop | at most 0.6 V | 0.438 V at slow |

Four planted faults are listed as [[fault]] entries: a miswired half of M2 in the level shifter's layout (caught by LVS), the controller's trigger reset without DONE (logic_bench), the LDO's RDY hold drawn on RDYB (rdy_waits_for_vdd), and the one-shot's base timing capacitor at three times its size, which moves the model's gain (power_gain). In that run all four were caught. With the LDO fault in, RDY rose with VDD at 0.570 V at every corner, against 1.197 V without it. With the capacitor fault in, power_gain fell under 3x at tt and fast (1.18x at fast) and stayed at 8.33x at slow.

Harvesting resumes after the transducer has stood still and discharged (`make resume`, hand runs of commit 8e28f21 on the schematic, outside the sign-off). The IP is taken into mode 2 at a held 2.5 V, left still for 200 ms while a bench 1 MOhm discharges C_P, and then the vibration returns from zero amplitude over one period:

| corner | VP - VN before the return | pulses while still | pulses per zero, ramp and full amplitude | first pulse after its zero | power over the last period | steps | CPU |
|---|---|---|---|---|---|---|---|
| tt | -15 mV | 0 | 1 1, then 1 1 1 1 1 | 562 us | 133.4 uW | 138548 | 1265 s |
| slow | 7 mV | 0 | 1 1, then 1 1 1 1 1 | 515 us | 96.9 uW | 172120 | 1510 s |
| fast | -12 mV | 0 | 1 1, then 1 1 1 1 1 | 647 us | 132.7 uW | 136867 | 1291 s |

The power path alone at VS = 3.0 V (`make stress`, schematic, with sources in place of the controller, the one-shot and the LDO) shows 29 MOS devices over the 3.3 V rating at tt, up to 6.83 V gate to drain in the S_P gate pull-up, which the pending list carries as overstress.

## Whole-IP benches

The cold start, the trim search's steady-state cycle, the quiescent run and the draw below Rdy simulate the whole IP on transistors. ngspice 45 gives the kit's PSP103 no Newton limiting and retries a rejected step from the rejected iterate, so a decision taken inside one long time step stops the run for good, while the same moment in short steps goes through. These benches therefore run in checkpointed segments (tcl/segment.tcl). Each segment is one ngspice run of the same netlist, started from the node voltages the segment before wrote with `wrnodev` and the inductor's current, and every stimulus is written in `time + t0`. A restart solves its operating point with the nodes held at their recorded voltages rather than with `uic`, because `uic` leaves the transistors' and resistors' internal nodes at zero (doc/failures/whole-ip-segment-restart.md).

tcl/wholeip.tcl says where the IP decides and how short the steps must be there. Each decision has a slow node that leads it, and the stepper pauses on that node and changes phase:

| decision | led by | steps |
|---|---|---|
| Rdy comparator | VS past 1.57 V in mode 1, then its decision node Y at 10 and 40 mV | 5 us, then 1 us, then 10 ns for 30 us |
| HOLD (VDD good) | HOLD's Schmitt node, then HOLD itself | 1 us, then 10 ns for 30 us |
| RDY after its settling timer | the timer at 0.62 V, then RDYB | 50 ns, then 10 ns for 30 us |
| detector trip, off the clamp | the slope comparator's output at 0.1 V while its path is free | 50 ns |
| detector trip, on the clamp | the clamp-current sense (quiet) at 0.1 V | 50 ns |
| detector edge | the idle node 0.1 V under VS | 2 ns until the edge, then 0.5 ns for 300 ns |
| pulse | PULSE high | at most 50 ns |
| pulse end | the one-shot's ramp at 0.56 V | 2 ns until PULSE falls, 1 ns for 150 ns, at most 20 ns for 1.5 us |
| detector release | the idle node back above 0.35 V | 10 ns for 10 us |
| detector output fall (clocks the controller) | the level node under 1.05 V | 2 ns for 2 us |

A segment that stops is replayed from its own start state up to shortly before the stop and then taken in 10, 5 and 2.5 ns steps, three times at most. A decision group (a detector edge to the end of its pulse) whose pulse is missing or off by more than 5 % from the one-shot's width at that code is rerun at half the step, and once per bench and corner one decision window is rerun at half its step and must give the same crossings. Figures come only from segments that ran to their end. Each bench prints its segments, retries, short-step windows, accepted steps and CPU time, and the cold start, the cycle and the quiescent run print the pulses for each zero of the transducer current after mode 2 begins, each pulse's time from its zero and its width. The check counts the pulses in a half period centred on each zero, where the flip belongs, and none may come between MODE2_VS and the first of those windows (doc/failures/whole-ip-zero-windows.md).

### What it costs

In the CI run of commit 06afcf3 the whole-IP benches took these counts (ngspice CPU time of their segments, on 8 cores with nothing else running):

| bench | corner | segments | retries | short-step windows | steps | CPU |
|---|---|---|---|---|---|---|
| coldstart | tt | 163 | 7 | 67 | 103967 | 1312 s |
| coldstart | slow | 187 | 7 | 82 | 117817 | 1461 s |
| coldstart | fast | 189 | 9 | 73 | 108384 | 1404 s |
| coldstart, V_OC = 1.0 V | tt | 35 | 0 | 3 | 24192 | 318 s |
| flip, steady-state cycle | tt | 144 | 7 | 64 | 91874 | 1115 s |
| flip, steady-state cycle | slow | 156 | 6 | 81 | 110039 | 1265 s |
| flip, steady-state cycle | fast | 166 | 4 | 71 | 93021 | 1181 s |
| flip, eight one-flip runs each | tt, slow, fast | 7 each | 0 | 3 each | 2197 to 3586 each | 377 s in all |
| quiescent | tt | 80 | 1 | 37 | 52957 | 632 s |
| below_rdy | tt, slow, fast | 15, 17, 17 | 0, 1, 1 | 2, 3, 3 | 7015, 12507, 7067 | 86, 154 and 101 s |

That is 9405 s, about 2.6 CPU hours, for the whole-IP benches, and .ci/run took 13266 s of CPU in all, against the 3 hours that would land CI within 120 minutes on two cores. The budget is not met (pending row ci_cpu_time). A clean clone of commit 3e5b74b run with .ci/run held to two of this machine's cores by taskset (while another CI run used the other six) took 6880 s, 114.7 minutes, of wall time and 13402 s of CPU, with the same values.csv: it landed within 120 minutes, but with under 5 minutes to spare, and the CPU time of a step did not fall with fewer runs at a time. The step counts are within 0.1 % of those of the run of commit 0f18a26, which took 18566 s of CPU with other simulations sharing the cores, and 15571 s for commit a9c1246: the CPU time of a step moves with the machine's load as much as the step count does. A hand run of the cold start at tt with two runs on the machine took 1259.5 s for the same steps.

The command benches fold the extracted netlist's identical fingers into one instance with m (1119 MOS instances become 311), which gives the same flip to 0.0003 percentage points in a third of the CPU time. The cold start steps at most 50 us in mode 1, which moved the Rdy decision at tt by 34 us (0.015 %) against 20 us, and its stretch run at V_OC = 1.0 V ends 1 ms after Rdy, since its row is the time to Rdy. The model runs the core's flip only at the agreement row's 2.5 V.

## Set-up and test

Two commands set up a fresh machine of the project's kind and run every test:

```
bash scripts/setup.sh
make test
```

`make test` runs the tcltest cases of the measurement procedures, draws the core, and then runs `signoff run` on every configuration in signoff/: gustharvest.toml (kind models, every row of the specification) and one configuration of kind analog for each drawn block (gh_bridge.toml, gh_sshi.toml, gh_levelshift.toml, with DRC, LVS, extraction and one row on the block alone). This is the project's sign-off. `signoff` is a tool the project needs; it comes with the machine image and is not part of this repository. The last line of each run is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`, which the test run prints first. That list is the one place where what is not met or not built yet is written down.

## Make targets

| target | what it does |
|---|---|
| `make netlist` | exports the xschem leaf cells to build/netlist, checks that the committed controller netlist is what the RTL synthesises to, and assembles build/gustharvest.spice |
| `make coldstart CORNER=slow VOC=1.2` | whole IP from zero charge in segments, and the plain full bridge of the same diodes; prints t_rdy_s, vdd_err_pct, mode2_rise_v, plain_bridge_vs_v, the pulses for each zero of the current after mode 2 begins with their times from their zeros, and the bench's segments and CPU time (at any V_OC other than 1.2 V the run ends 1 ms after Rdy) |
| `make flip CORNER=fast VOC=2 CODE=4` | one flip from rest (all eight codes when CODE is left out), then six flips of the whole IP in segments at the best code into VS held at 2.5 V |
| `make quiescent CORNER=tt` | the whole IP taken into mode 2 by two periods of vibration, then still; prints p_q_uw |
| `make resume CORNER=tt VSTORE=2.5` | the whole IP at a held storage level (2.5 V unless VSTORE says otherwise) taken into mode 2, still for 200 ms while a bench 1 MOhm discharges C_P, then vibrating again from zero amplitude; checks one pulse for each zero once the amplitude is back and none while still, and prints p_resume_uw over the last period (hand run, outside the sign-off) |
| `make sim BENCH=ldo CORNER=tt` | any bench deck under benches/ at one corner; a deck that instantiates the top runs in segments, and one that instantiates gh_ldo_open gets a copy of the LDO with its loop opened at the gate of XMNF |
| `make crossed JOBS=4` | each block's shortest bench at six crossings of process, temperature, supply and passives inside the specification's ranges (tcl/corner.tcl), outside CI; writes doc/crossed.md |
| `make stress CORNER=fast` | the power path (bridge, SSHI switch, both shifters) in mode 2 and flipping at VS = 3.0 V; prints the largest voltage between any two terminals of every MOS and lists each device over 3.3 V |
| `make ctrl` | synthesises rtl/ctrl.sv with Yosys and rewrites spice/ctrl.spice |
| `make tcltest` | tcltest cases of the measurements, the segment stepper, the finger folding, the loop-break copy, the stress probes, the datasheet and the make targets |
| `make layout` | draws the bridge, the SSHI switch and the level shifter in Magic (layout/), writes their GDS under build/layout and runs DRC, LVS and extraction on each through its own sign-off configuration |
| `make logic` | the controller's self-checking testbench and reset test in Icarus, on the RTL and on its synthesised netlist (rtl/tb/) |
| `make flow` | the kit's stock OpenROAD flow on the controller (flow/ctrl/), timed at the slow and fast corners with a 5 % derate |
| `make model CORNER=tt` | block runs at the corner, the cycle-averaged Verilog-A model (model/gustharvest.va, compiled by OpenVAF) and its gain and agreement, and the model's records of the start-up and of the harvested power against V_OC (build/model, doc/model_*.png) |
| `make datasheet` | doc/datasheet/datasheet.md and its plots from the last sign-off run (build/signoff/gustharvest) and the last `make model` |

Corners are tt (27 C), slow (ss, 0 C, resistors, capacitors and bipolars at their worst case) and fast (ff, 70 C, best case). A wrong corner name, a VOC that is not a number or a CODE outside 0 to 7 stops the target before anything is written.

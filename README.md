# gustharvest

gustharvest is a cold-start rectifier IP for a piezoelectric transducer on IHP SG13G2. From a transducer whose open-circuit amplitude V_OC is 1.2 V it builds its own 1.2 V supply, which a passive full bridge cannot do below about 2.4 V. It does this with a two-mode reconfigurable rectifier. With every mode switch open, as it is while unpowered, the four bridge diodes and four off-chip 100 nF capacitors form a two-stage voltage multiplier (mode 1). When the storage reaches 1.6 V the LDO raises RDY, the mode-1 links open, and level-shifted switches turn the same diodes into a full bridge (mode 2). A synchronized switch on an off-chip inductor (SSHI) then flips the transducer voltage at every zero crossing of its current.

The transducer is modelled as a 200 Hz current source with C_P = 40 nF. The inductor is 1 mH with a Q of 10, storage runs from 1.4 to 3.0 V on 470 nF, and the IP works from 0 to 70 C.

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
| ldo | xschem/gh_ldo.sch | single-stage OTA, hv PMOS pass device, hysteretic Rdy comparator (1.6 V rising, 1.4 V falling) and a VDD window comparator (1.143 V); RDY needs both, the window must read good for about 2 ms, and RDY is also given in the VS domain (RDYVS), with HOLD high until VDD is good. RDY follows RDYVS after a settling timer of 0.55 to 0.93 ms, so the detector has settled before the controller sees it, and falls with it |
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
| CODE2..CODE0 | static input | flip pulse trim, 8 codes over plus and minus 35% of the half period |
| RDY | output | power good, VDD level |

## Results

The figures below are from the CI run on a clean clone of commit 13d1131 (`bash .ci/run`, 2026-12-20 to 21, 2270 s on 8 cores, over the 30 minutes CI aims at), read from build/signoff/*/report.json, spec/table.md and the run folders. The three drawn blocks (bridge, SSHI switch, level shifter) are simulated from their extracted layouts in every bench that uses them, and every other block from its schematic. Verdicts of that run: `SIGNOFF PASS` for gh_bridge, gh_sshi and gh_levelshift, and `SIGNOFF OPEN` for gustharvest, where everything that failed is on the pending list (22 of its 29 rows met, the seven whole-IP rows pending). The model plots come from `make model CORNER=tt` in the same clone after that run. The datasheet (doc/datasheet/datasheet.md, made by `make datasheet` from that run) has the whole table and its plots.

| row | limit | figure | worst case | view |
|---|---|---|---|---|
| cold_start_time | at most 1 s | not measured | the whole-IP transient stops at the Rdy fan-out, at 0.239, 0.293 and 0.203 s at tt, slow and fast (VS near 1.63 V) | schematic and extracted core |
| cold_start_vdd | at most 5 % | not measured | same stop | schematic and extracted core |
| function_tt | at least 0.3 V | not measured | same stop | schematic and extracted core |
| function | at least 0.3 V | not measured | same stop | schematic and extracted core |
| cold_start_1v0 (stretch) | at most 1 s | not measured | had not finished within its 20 minutes in this run; it stopped at Rdy at 0.368 s at tt in the run of 3713527 | schematic and extracted core |
| vdd_regulation | at most 5 % | 1.44 % | fast, VS = 1.4 V, 10 uA | schematic |
| vdd_regulation_mismatch | at most 5 % | 3.17 % | tt, VS = 1.4 V, 10 uA, sample 3 of 20 | schematic |
| ldo_stability | at least 45 deg | 58.6 deg | slow, VS = 3.0 V, 10 uA | schematic |
| reference_startup | at most 1.4 V | 1.28 V | slow | schematic |
| flip_efficiency | at least 70 % | not measured | the trim search's steady-state cycle stops at the Rdy fan-out, so the command fails; its one-flip runs at the best code give 80.6 % at tt (code 3), 79.5 % at slow (code 2) and 80.0 % at fast (code 5) | extracted core |
| harvested_power | at least 60 uW | not measured | the whole-IP cycle stops; the model gives 154, 72 and 151 uW at tt, slow and fast | extracted core |
| flip_efficiency_fixed_code (stretch) | at least 70 % | not measured | same stop; code 4 gives 76.9, 33.7 and 75.2 % at tt, slow and fast | extracted core |
| quiescent_power | at most 3.5 uW | not measured | the whole-IP deck stops at its Rdy (1.35 ms) | schematic and extracted core |
| power_gain | at least 3x | 7.11x | slow (12.12x at tt, 9.23x at fast) | model, parameters from the extracted core and schematic blocks |
| model_agreement | at most 3 pp | 1.97 pp | tt (1.53 pp at slow, 0.62 pp at fast) | model against the extracted core |
| logic_bench, logic_reset | 0 | 0 and 0 | one run | RTL and synthesised netlist |
| logic_slack_slow, logic_slack_fast | at least 0 ns | 0.529 and 0.153 ns | hold (removal) | routed layout |
| logic_route | 0 | 0 | | routed layout |

The project adds rows of its own on the repaired blocks, judged in the same run. All of them are met.

| row | limit | figure | worst case |
|---|---|---|---|
| rdy_waits_for_vdd | VDD at least 1.14 V when RDY passes 0.57 V | 1.183 V | slow |
| zcd_edges_p, zcd_edges_n | exactly 5 edges | 5 and 5 | every corner |
| zcd_common_mode_p, zcd_common_mode_n, zcd_rest | 0 | 0 | 20 mismatch samples at tt |
| zcd_trip_loss | at most 50 mV | 33.0 mV | fast |
| reference_no_overshoot, reference_no_overshoot_slow_ramp | at most 0.615 V | 0.603 V | fast |
| pulsegen_stability | at least 45 deg | 62.7 deg | fast |
| below_rdy_draw | at most 0.3 uA | 0.286 uA | fast (0.164 at tt, 0.098 at slow) |

The drawn blocks pass DRC (the kit's KLayout deck) and LVS (netgen). Each also meets one row on the block alone, measured on its extracted netlist.

| block | row | limit | figure, tt / slow / fast |
|---|---|---|---|
| gh_levelshift | levelshift_delay | at most 50 ns | 8.47 / 11.47 / 7.11 ns |
| gh_sshi | sshi_on_resistance | at most 5 Ohm | 3.82 / 3.81 / 4.02 Ohm |
| gh_bridge | bridge_diode_drop | at most 0.6 V | 0.359 / 0.438 / 0.260 V |

Four planted faults are listed as [[fault]] entries: a miswired half of M2 in the level shifter's layout (caught by LVS), the controller's trigger reset without DONE (logic_bench), the LDO's RDY hold drawn on RDYB (rdy_waits_for_vdd), and the one-shot's base timing capacitor at three times its size, which moves the model's gain (power_gain). In that run the sign-off planted each in a copy and all four were caught.

Outside CI, each block's shortest bench was also run at six crossings of process, temperature, storage voltage and passives that the three corners leave out (`make crossed`, schematic, commit 3f09cc6). Every row of those benches was within its limit at every crossing, and doc/crossed.md has the table. The power path alone at VS = 3.0 V (`make stress`, schematic, with sources in place of the controller, the one-shot and the LDO) shows 29 MOS devices over the 3.3 V rating at tt, up to 6.83 V gate to drain in the S_P gate pull-up, which the pending list carries as overstress.

Every block works in its own bench, and the trim search's one-flip runs on the extracted core reach 80 % at each corner's best code, but the whole IP still does not run through a transient. Every whole-IP deck stops with "timestep too small" at the Rdy decision, which fans out into flip-flops and latches inside one long time step. The pending list says why, and doc/failures/whole-ip-rdy-fanout.md records the fixes tried at that site.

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
| `make coldstart CORNER=slow VOC=1.2` | whole IP from zero charge; prints t_rdy_s, vdd_err_pct, mode2_rise_v and max_vds_v |
| `make flip CORNER=fast VOC=2 CODE=4` | one flip from rest (all eight codes when CODE is left out), then a steady-state harvest at the best code into VS held at 2.5 V |
| `make sim BENCH=ldo CORNER=tt` | any bench deck under benches/ at one corner |
| `make crossed JOBS=4` | each block's shortest bench at six crossings of process, temperature, supply and passives inside the specification's ranges (tcl/corner.tcl), outside CI; writes doc/crossed.md |
| `make stress CORNER=fast` | the power path (bridge, SSHI switch, both shifters) in mode 2 and flipping at VS = 3.0 V; prints the largest voltage between any two terminals of every MOS and lists each device over 3.3 V |
| `make ctrl` | synthesises rtl/ctrl.sv with Yosys and rewrites spice/ctrl.spice |
| `make tcltest` | tcltest cases of tcl/measure.tcl |
| `make layout` | draws the bridge, the SSHI switch and the level shifter in Magic (layout/), writes their GDS under build/layout and runs DRC, LVS and extraction on each through its own sign-off configuration |
| `make logic` | the controller's self-checking testbench and reset test in Icarus, on the RTL and on its synthesised netlist (rtl/tb/) |
| `make flow` | the kit's stock OpenROAD flow on the controller (flow/ctrl/), timed at the slow and fast corners with a 5 % derate |
| `make model CORNER=tt` | block runs at the corner, the cycle-averaged Verilog-A model (model/gustharvest.va, compiled by OpenVAF) and its gain and agreement, and the model's records of the start-up and of the harvested power against V_OC (build/model, doc/model_*.png) |
| `make datasheet` | doc/datasheet/datasheet.md and its plots from the last sign-off run (build/signoff/gustharvest) and the last `make model` |

Corners are tt (27 C), slow (ss, 0 C, resistors, capacitors and bipolars at their worst case) and fast (ff, 70 C, best case). A wrong corner name, a VOC that is not a number or a CODE outside 0 to 7 stops the target before anything is written.

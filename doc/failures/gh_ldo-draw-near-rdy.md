# LDO: draw just below Rdy at the fast corner

**Fixed** on the schematic for this row. The controller's supply is now switched off below Rdy (see Fix), and `benches/below_rdy.sp` gives 0.2585 uA at fast. The whole-IP cold start and flip runs have not been made with the change yet, and they are where its risk lies (see Open risk).

## What failed

`benches/below_rdy.sp` at fast gives 0.3478 uA over the last millisecond before the Rdy decision (VS 1.5893 V), against the 0.3 uA of the specification's row. At tt it gives 0.1608 uA (VS 1.5954 V). The same figure was 0.3168 uA in an earlier run. In this tree the draw is 307 nA until about 2 ms before the decision and then rises by 41 nA within half a millisecond (from the stitched record of that run).

## Where the current goes

`benches/below_rdy_split.sp` holds VS at 1.585 V after a 20 ms ramp and reads a zero-volt source in every supply pin of every block, averaged over the last 4 ms (`tclsh tcl/sim.tcl below_rdy_split fast`, schematic, 122 s of CPU). The LDO's own figure is its VS draw less what it passes to VDD.

| block | draw at fast (nA) |
|---|---|
| reference | 84.4 |
| LDO and its comparators | 106.9 |
| controller (VDD, standard-cell leakage at 70 C) | 89.4 |
| detector, held off | 9.3 |
| pulse generator | 8.3 |
| level shifters | 0.1 |
| bridge, with its switch pull-ups and diode leakage | 6.3 |
| SSHI switch | 2.4 |
| total | 307.1 |

The split is the same to 2 pA with and without RDY's settling timer. The 41 nA on top of it is the LDO's boost into Y (MYS, MYE, MYH). MYE turns on once CX falls a threshold below VS, but MYN holds Y low until CX is a threshold above ground, so while the comparator sits in its linear range the boost runs straight into MYN. On the 1 V/s ramp that lasts about 1.5 ms (1.5 mV of VS).

## Fix

The controller's standard cells leak 89 nA at 70 C and have nothing to do before Rdy, so the LDO now gives them a supply of their own, VDDSW, that is switched on by RDYVS. The controller (`ctrl` in the top) sits on VDDSW in place of VDD. All of its outputs are low in reset, and RDY still reaches it 0.55 to 0.93 ms after RDYVS through the settling timer, so it powers up held in reset and RDY releases it as before.

| device | size | what it does |
|---|---|---|
| MHP, MHN | 1/0.4 and 0.5/0.45 um, as MQP and MQN | invert RDYVS into SWITCHOFF, in the VS domain |
| MHS | hv PMOS 200/0.4 um in ten fingers, body on VDD | header from VDD to VDDSW, gate on SWITCHOFF. Below Rdy its gate sits at VS, above VDD, so it is off with a leakage of about 14 pA at fast. 106 Ohm at slow |
| MHC | hv NMOS 0.3/20 um | parks VDDSW at ground below Rdy, so the controller's outputs stay low. About 0.7 uA, so when Rdy falls, RDY resets the controller about 2 us before its supply is gone |
| CHS | cap_cmim 26 x 26 um, 1 pF | local supply capacitance behind the header |

The header is wide for the simulator as much as for the droop. With a 10/0.5 um header (2.7 kOhm at slow) the quiescent run at tt stopped for good at 2.0822 ms, where RDY releases the controller, in 10 ns steps and in every retry down to 1.25 ns. The controller's cells switch together at that edge, and behind a few kOhm their supply no longer holds still while ngspice iterates. With 200/0.4 um the whole quiescent run goes through (below).

Every figure below is from the schematic, hand runs with `tclsh tcl/sim.tcl` (one thread each, at most three at a time).

| bench | figure | tt | slow | fast | limit |
|---|---|---|---|---|---|
| below_rdy | i_below_ua | 0.1579 | 0.1128 | 0.2585 | at most 0.3 |
| ldo, worst of 1.4 and 3.0 V, 0 and 10 uA | vdd_err_pct | 1.318 | 1.413 | 1.440 | at most 5 |
| ldo_loop, worst of the same four | pm_deg | 67.62 | 62.38 | 70.59 | at least 45 |
| ref_start | v_start_v | 1.141 | 1.281 | 0.9457 | at most 1.4 |
| ref_start | vref_peak_fast_v, vref_peak_slow_v | 0.6025, 0.6027 | 0.6019, 0.6021 | 0.6035, 0.6033 | at most 0.615 |
| rdy_ramp | rdy_vdd_v | 1.1976 | 1.1967 | 1.1969 | at least 1.14 |
| rdy_decide | rdy_rise_v, rdy_fall_v | 1.5990, 1.3947 | 1.5969, 1.3919 | 1.5992, 1.3965 | no row |
| rdy_decide | rdy_delay_ms | 0.7292 | 0.9267 | 0.5454 | no row |

The LDO and loop figures are the same as before the change to four digits. `tcl/quiescent.tcl` at tt (VS held at 2.5 V) takes the IP into mode 2 with one pulse in each half period and gives 0.5126 uW, against 3.5 uW for its row (84 segments, 3 retries, 692 s of CPU). The split at fast (`benches/below_rdy_split.sp`, with the 10/0.5 um header) gives 217.8 nA in all, with the controller at -6 pA and every other block as in the table above, so the 41 nA of the boost into Y is what remains between the steady draw and the bench's figure.

## Open risk

The controller's flip-flops are hard for ngspice to resolve, and a supply behind a header makes them harder. A small hand deck with the controller alone behind the header and its gate inverter, driven by ideal edges of 10 ns in steps of at most 2 ns, stopped at tt at a ZN edge with the 200/0.4 um header, with 1, 10 and 48 pF on VDDSW, while the same deck with VDDSW tied to VDD went through. The quiescent run went through, but the cold start and the steady-state flip cycle take many more controller decisions, so they must be run with this change before it is trusted.

## Rdy decision bench

The first pass of `benches/rdy_decide.sp` stopped in its 5 us steps at tt before this change as well, at the Rdy decision (28.544 ms), and the deck then said that a decision was missing, so no denser rerun followed. It now says that its transient stopped early, and `tcl/sim.tcl` runs it again with shorter steps. That rerun was needed at tt and fast with the 10/0.5 um header, and with the final header no first pass stopped.

## Tried

| change | result |
|---|---|
| boost also switched by W, a node that falls once Y is a few hundred mV up (MYW, MWN, MWP, MWQ) | below_rdy 0.3071 uA at fast, so the 41 nA is gone. Y rose in 1.1 to 4.5 us instead of 1.5 to 1.9 us. The first pass of `benches/rdy_decide.sp` (5 us steps) stopped at tt and at fast, at decisions it takes in long steps. |
| boost switched by YB instead of W | Y rose in 4.2 to 6.8 us. The first pass stopped at the Rdy fall at tt. |
| with W, MPC and MNB at half current (twice the length), and MP4 an eighth copy with MN3 and MN4 at twice their width | split at fast 297.4 nA (reference 80.8, LDO 100.8), below_rdy 0.2974 uA at fast and 0.1274 uA at tt. With the first try at 2 um width in MPC, MNB and MN0 instead, NBL moved by 9 mV and the LDO drew 5.6 nA more. |
| header on the controller's supply, 10/0.5 um | below_rdy 0.2585 uA at fast, 0.1577 at tt and 0.1130 at slow, but the quiescent run at tt stopped for good where RDY releases the controller (see Fix) |

None of the first three was kept. With the W gate the LDO benches no longer ran through: besides the rdy_decide stops, `benches/ref_start.sp` stopped at tt and fast, and no full set of LDO and reference runs was made on the last variant. The steady 307 nA is itself over the row, so removing the boost overlap alone is not enough, and a cut of at least 10 nA more must come from the bias chains.

## below_rdy at slow

At 0 C the decision node Y follows VS to about 0.2 V in the first milliseconds of the ramp, so the bench stopped at 3.25 ms (VS 0.24 V) and failed. Hand runs of the first 6 ms showed the same with the LDO from before the settling timer (Y peak 0.207 V) and with every variant above. The bench now reads Y only once VS is past 1 V, and gives 0.1137 uA at slow (VS 1.5951 V). That run took 628 s of CPU, because HOLD's Schmitt trigger held the stepper in seven 30 us windows of 10 ns steps from 21.51 ms.

# LDO: RDY reached the controller before the detector had settled

## What failed

RDYVS enables the zero-crossing detector, and RDY, the same decision in the VDD domain, released the controller in the same microsecond. The detector's enable transient fired both outputs within about 26 us of RDYVS in a whole-IP run, so the controller took those edges as the slope turning and entered mode 2 at a random phase of the transducer current.

## Cause

RDY and RDYVS both left Y through inverters, so they rose a few nanoseconds apart. The controller's own guard (MODE2 needs an edge of one output after the other) cannot tell an enable transient that fires both outputs from a real turn of the slope.

## Fix

RDY now waits for a settling timer in the LDO. RDYVS, LINKOFF and the mode hand-over keep their timing.

| device | size | role |
|---|---|---|
| MTP | hv PMOS 0.3/16 um | about 0.5 nA, mirrored from IBIAS and fed from RDYVS, into TIMER. It carries no current below Rdy. |
| CT | cap_cmim 19 x 19 um (0.53 pF) | timing capacitor on TIMER |
| MTR | hv NMOS 2/0.5 um | clears TIMER while YB is high, so RDY falls with RDYVS |
| MR1P, MR1N, MTN, MTF | 0.5/2, 1/1, 1/2 and 0.5/5 um | Schmitt trigger on TIMER in the VDD domain, drawn like HOLD's, driving RDYB in place of the old inverter on Y |

Because the Schmitt trigger runs from VDD, its trip point does not move with VS. The fall of Rdy at 1.4 V still reaches the controller at once, because YB's rise empties CT through MTR within tens of nanoseconds. MRH still holds RDY low from HOLD while VDD is not good.

## Runs

`tclsh tcl/sim.tcl BENCH CORNER`, schematic. RDY rises after the delay below and, on the 40 V/s triangle of `benches/rdy.sp`, falls within 20 ns of RDYVS at every corner.

| figure | tt | slow | fast |
|---|---|---|---|
| RDY after RDYVS, rdy_decide (ms) | 0.729 | 0.927 | 0.545 |
| RDY after RDYVS, rdy_ramp (ms) | 0.725 | 0.918 | 0.542 |
| TIMER at the Schmitt trip (V) | 0.693 | 0.720 | 0.662 |
| RDYB fall, 90 to 10 % (ns) | 107 | 353 | 46 |
| RDY rise, 10 to 90 % (ns) | 9.9 | 15.1 | 6.7 |
| Rdy thresholds on RDYVS, rdy_decide (V) | 1.599 / 1.395 | 1.597 / 1.392 | 1.599 / 1.396 |
| VDD when RDY passes 0.57 V, rdy_ramp (V) | 1.198 | 1.197 | 1.197 |

The timer draws nothing below Rdy. The block split of the whole IP at VS = 1.585 V at fast gave 307.1 nA with and without it (`benches/below_rdy_split.sp`).

`benches/ldo.sp` stopped with the timer at fast, VS = 3.0 V and no load, at 7.16 ms where RDY's Schmitt trigger turned inside a 14 us step. Its breakpoints now come every 10 us (steps of 4 us at most), and the twelve runs give a worst vdd_err_pct of 1.44 % (fast, 1.4 V, 10 uA). ldo_loop gives a worst phase margin of 58.6 degrees (slow, 3.0 V, 10 uA).

`benches/ref_start.sp` with the timer and only its fast-ramp window made finer stopped at tt at 30.7 ms, in the hold copy, where RDY's Schmitt trigger turned inside a 40 us step. Every window that holds a Rdy decision now steps at most 4 us and runs on past the timer, and the bench runs through at every corner (150, 174 and 156 s of CPU at tt, slow and fast). Its VREF peaks are 0.603, 0.602 and 0.604 V. Its v_start_v reads 2.28, 2.53 and 2.15 V at tt, slow and fast, over the 1.4 V of reference_startup. That is not the timer. The LDO from before the timer gives the same 2.149 V at fast on the same bench, and the bench as it was before this change stopped at fast and slow with that LDO, so the row had no figure in this tree before either. The cause was not found.

The mismatch row was not run here, and the whole-IP run that showed the enable transient was not repeated with the fix.

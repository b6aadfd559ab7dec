# LDO: Rdy and HOLD decisions crept through 1 pF

## What failed

The Rdy comparator's output CX and the decision node Y each carried 1 pF driven by a few nanoamps, so one Rdy decision lasted hundreds of microseconds. On a 2 V/s storage ramp Y took 436 us to go from 10 to 90 % of VS when rising at tt and 262 us when falling, and up to 598 us over the corners. RDY and RDYVS left Y through different inverters, so on the 100 us ramp of `benches/rdy_ramp.sp` RDYVS rose 125 us after RDY at tt (83 to 181 us over the corners). HOLD, a plain inverter of the timer node Z, took 13 us to fall at tt and 21 us at fast.

ngspice 45 cannot take a decision inside one long time step on this kit, so a whole-IP bench has to step finely over every decision. A decision of 100 us or more costs minutes of CPU per run, and the run stops where the decision spills out of its window.

The creep also moved the thresholds seen on a ramp. RDY rose 16 mV (8 ms) after the comparator's inputs crossed on the 2 V/s ramp at tt, and at 1.682 V on the 40 V/s triangle of `benches/rdy.sp`.

## Cause

Each 1 pF node slewed at its bias current, about 5 mV/us. Taking the two capacitors out was not enough. The only positive feedback was the hysteresis switch MSW, and it acts late and slowly. It turns on only once YB moves, when Y is already halfway up, and it moves TAP through the resistor string, whose own capacitance gives TAP a time constant of tens of microseconds. Until then Y is set by CX, which follows TAP as the ramp moves it by 0.75 mV/ms with a gain of about 240. So Y creeps at the ramp's pace whatever its own load, unless some feedback acts from the first millivolts of Y.

## Fix

| device | change | reason |
|---|---|---|
| CY, CCX | removed | the 1 pF deglitch capacitors on Y and CX |
| CYF | added, cap_cmim 3.6 x 3.6 um (about 20 fF) from Y to the mirror gate CDG | A move of Y moves CDG with it, which pushes CX and so MYN the same way as the move. The comparator and the Y stage then regenerate from the first millivolts. There is no DC path, so the static thresholds stay. |
| MYS, MYE, MYH | added, a 40 nA mirror of IBIAS (16/8 um) into Y through two 1/1 um switches | MYS boosts Y's 5 nA pull-up so that Y rises in about 2 us. MYE turns the boost on only once the comparator reads ready (CX low), so below Rdy, where CX sits at VS, it draws nothing. MYH keeps it off while HOLD holds Y low. |
| MZBP, MZBN | resized to 0.5/2 and 1/2 um, now the input pair of a Schmitt trigger | HOLD flips in 0.1 to 0.6 us at every corner |
| MZBP2, MZBN2 | added, 1/1 um | Schmitt output stage |
| MZBPF, MZBNF | added, 0.5/5 um | Schmitt feedback, about 0.27 V of hysteresis at VS = 1.4 V |
| CVX | kept | VX only starts or clears the timer on Z, and the whole-IP run below Rdy stopped at VX's decision without it (`whole-ip-rdy-fanout.md`) |

The Schmitt trigger's rising trip is 0.79 V at VS = 1.4 V (tt, simulated alone), against 0.64 V for the inverter it replaced, so Z's timer runs about 17 % longer (0.97 against 0.83 ms at tt). The boost flows only while Y rises, and the capacitor draws nothing, so the LDO's draw below Rdy is unchanged.

`benches/rdy.sp` now steps at most 2 us. With its old 10 us step it stopped with "timestep too small" at the faster rising decision at the slow corner.

## Tried

Hand runs at tt on a shortened 2 V/s deck with 100 ns breakpoints over each decision, not kept in the tree.

| variant | Y rise (us) | Y fall (us) |
|---|---|---|
| capacitors removed, 20 nA pull-up on Y switched by YB | 29.1 | 32.6 |
| as above, with current-steering pairs on both sides of Y | 26.7 | 8.9 |
| as the first, with 20 fF from Y to TAP | 10.4 | 5.4 |
| as the first, with 10 fF from Y to CDG | 5.7 | 1.1 |
| 20 nA boost switched by CX, no capacitor | 39.1 | 53.0 |
| 20 nA boost switched by CX, 10 fF from Y to CDG | 2.9 | 2.0 |

With the last line's 20 nA, Y still fell in 4.3 us at fast with 10 fF and rose in 3.9 us at slow with 20 fF (2 and 5 us steps), so the kept circuit has 20 fF and 40 nA.

## Results

`tclsh tcl/sim.tcl rdy_decide CORNER` on the schematic netlist (commit 006d335). VS rises from 1.56 to 1.64 V and falls from 1.44 to 1.36 V at 2 V/s, and the deck puts edges every 10 ns over 30 us around each decision. The old circuit's decisions overrun those windows, so its figures come from the same deck's first pass alone, with 5 us steps.

| figure | tt old | tt new | slow old | slow new | fast old | fast new |
|---|---|---|---|---|---|---|
| rdy_rise_v (V) | 1.6129 | 1.5991 | 1.6129 | 1.5970 | 1.6109 | 1.5993 |
| rdy_fall_v (V) | 1.3893 | 1.3950 | 1.3831 | 1.3919 | 1.3954 | 1.3965 |
| y_rise_us | 436 | 2.02 | 598 | 2.48 | 320 | 1.60 |
| y_fall_us | 262 | 0.84 | 260 | 0.63 | 453 | 1.41 |
| rdyvs_rise_us | 0.20 | 0.008 | 0.20 | 0.010 | 0.27 | 0.006 |
| rdyvs_fall_us | 0.11 | 0.003 | 0.12 | 0.004 | 0.23 | 0.003 |
| rdy_rise_us | 0.42 | 0.012 | 0.69 | 0.019 | 0.18 | 0.009 |
| rdy_fall_us | 0.19 | 0.003 | 0.33 | 0.003 | 0.19 | 0.003 |
| chain_rise_us, Y to the last of YB, RDYVS and RDY | 436 | 2.02 | 598 | 2.48 | 320 | 1.60 |
| chain_fall_us | 262 | 0.84 | 260 | 0.63 | 453 | 1.41 |
| hold_fall_us | 13.1 | 0.10 | 10.9 (first fall, see below) | 0.15 | 21.3 | 0.10 |
| hold_rise_us | 0.15 | 0.16 | 0.16 | 0.15 | 14.4 | 0.61 |
| hold_delay_ms, VX good to HOLD falling | 0.83 | 0.97 | 1.04 | 1.24 | 0.72 | 0.84 |
| ldo_below_na, VS 1.56 to 1.58 V | 72.57 | 72.57 | 54.62 | 54.62 | 106.94 | 106.94 |

In this deck HOLD rises when the supply check fails at VS = 1.21 V (tt), before VDD leaves its window. The comparator's inputs cross (TAP = VREF) at VS = 1.597 and 1.395 V at tt in both circuits (a hand run of the shortened deck with TAP and VREF saved), so the static thresholds did not move. RDY now follows that crossing within 2.4 mV at every corner, where the old circuit lagged by 16 mV rising and 5.5 mV falling at tt.

On the 40 V/s triangle of `benches/rdy.sp` the thresholds move toward the static ones:

| corner | old rise / fall (V) | new rise / fall (V) |
|---|---|---|
| tt | 1.682 / 1.358 | 1.611 / 1.388 |
| slow | 1.694 / 1.338 | 1.612 / 1.382 |
| fast | 1.667 / 1.379 | 1.609 / 1.392 |

`tcl/model.tcl` takes the tt figure there as the model's ready level, so the next `make model` will use about 1.61 V instead of 1.68 V. The model was not rerun here.

The other LDO benches, run before and after on the schematic netlists:

| figure | tt | slow | fast |
|---|---|---|---|
| rdy_ramp rdy_vdd_v (V), new (old) | 1.1885 (1.1889) | 1.1834 (1.1832) | 1.1941 (1.1939) |
| RDYVS at 1.25 V after RDY at 0.57 V in rdy_ramp (us), new (old) | 0.4 (125) | 0.5 (181) | 0.3 (83) |
| below_rdy i_below_ua, new (old) | 0.1705 (0.1705) | 0.0981 (0.0981) | 0.2850 (0.2850) |
| ldo vdd_err_pct, vstore 1.4 / 3.0, iload 0 | 0.58 / 0.62 | 0.61 / 1.38 | 0.63 / 0.24 |
| ldo vdd_err_pct, vstore 1.4 / 3.0, iload 10 uA | 1.32 / 0.51 | 1.41 / 0.55 | 1.44 / 0.53 |
| ldo_loop pm_deg, vstore 1.4 / 3.0, iload 0 | 88.7 / 88.9 | 88.5 / 88.7 | 89.0 / 89.2 |
| ldo_loop pm_deg, vstore 1.4 / 3.0, iload 10 uA | 66.5 / 62.9 | 62.2 / 58.6 | 70.2 / 66.7 |

The ldo and ldo_loop figures match the old circuit to the printed digits, except vdd_err_pct at slow, 3.0 V and no load (1.39 before) and pm_deg at 3.0 V and 10 uA, which moved by less than 0.01 degree.

## Seen on the way

At slow, with VS brought to 1.5 V in 2 ms, the window comparator reads VDD good while VREF is still rising, and Z climbs to 0.76 V before VX clears it. The old inverter let HOLD fall for 129 us at 2.8 ms with VDD at 0.52 V. The Schmitt trigger trips at 0.86 V there and HOLD stays high, with about 0.1 V to spare. The cause, a window read against an unsettled VREF, is not fixed.

A hand run of the quiescent deck at tt on the new schematic still stops at its Rdy (1.356 ms) with its 20 us step. The same deck cut to 2 ms, with breakpoints every 50 ns from 1.34 to 1.42 ms added by hand, ran through: RDY rose at 1.360 ms, and at 2 ms RDY was at 1.19 V and MODE2 at VS. With 10 ns edges over 1.30 to 1.40 ms it was still inside the window after 20 minutes and was stopped. The whole-IP decks in the tree were not changed.

Not run: mismatch samples, the crossed corners and the model records.

# Whole-IP cold start: the stop at the Rdy decision, site by site

## What failed

The cold start at tt stops with "timestep too small" at 0.24706 s, at the Rdy decision. To try fixes in seconds rather than minutes we took the node voltages of a cold-start run at 0.240 s (all nodes saved at the last point) and started a hand-run deck from them with `.ic`, so that Rdy comes about 7 ms into the run. That deck stops at the same place as the full run. The sites below were named by `newton-probe` in those hand runs; no bench or figure uses the probe.

## Attempts

1. The probe's first wild iterate was in the Rdy comparator: `xldo.xmcpt` with its gate at -22.9 V after `xldo.xmct` drew 51 mA at a drain of -1.44 V (t = 0.247079 s). The comparator output CX and the decision node Y swung rail to rail within one 20 us step. We put 1 pF on CX and on Y (kept as a deglitch, each slewing at about 5 mV/us, until `gh_ldo-creeping-decisions.md` replaced them with positive feedback). The comparator then decided over several steps, and the stop moved to the fan-out of RDY: the RDY shifter's input inverter (`xshift_rdy.xmiin`, drain at -11.2 V) and the controller's MODE2 flip-flop (`xctrl.x8.xp8`, gate at -63 V), 2 ms later.
2. RDY is now decided in the VS domain with VDD in its window, the detector enable comes straight from the LDO, and the two remaining shifters are held from the VS domain until VDD is good (see `gh_ldo-rdy-before-vdd.md` and `gh_levelshift-floating-inputs.md`). The stop stayed at the RDY edge, now first in the LINKOFF shifter's latch (`xshift_link.xmpx`, gate at -341 V).
3. As a test of whether slower edges would carry it, the MODE2 and LINKOFF shifter inputs and the controller's RDY input were fed through 100 us filters (ideal parts in a hand-run netlist only). The stop stayed at the same instant, in the controller's MODE2 flip-flop (`xctrl.x8.xp8`, gate at -23 V). With the detector held off as well, the first wild iterate was again in that flip-flop's reset path (`xctrl.x8.xn13`, drain at -35 V) and then in the LINKOFF shifter's latch.

Two further hand runs only narrowed the cause. A 1 us maximum step stopped at the same instant (first wild iterate in `xshift_link.xmion`, drain at +29.9 V). Raising `gmin` to 1e-9 ran 29 ms further, but only because it loads every junction with 1 nA/V: the Rdy comparator then tripped at 1.73 V instead of 1.6 V, so that run does not stand for the design, and no deck uses the option.

## Where it stands

With the reworked reference, detector, pulse generator and controller, the cold start at tt reaches Rdy at 0.2431 s and stops there. The probe's first wild iterate is in the LDO's RDY buffer (`xldo.xmr1n`, RDYB at -1.92 V with 0.10 A) and then in the controller's trigger flip-flop (`xctrl.x7.xp8`, gate at -41.0 V). The trim search's steady-state deck stops at the same fan-out on its fast VS ramp (first wild iterate in `xshift_link.xmpx`, gate at -44.0 V, at 538.6 us). A fourth try, a current-starved RDY output on 5 pF that slews at about 10 mV/us (hand-run netlist only), moved the stop 70 us later, into the LINKOFF shifter's latch, and was not kept.

Each fix moved the first wild iterate one stage further down the same event: the Rdy decision fans out into standard-cell flip-flops and shifter latches that all switch inside one long step. None of the sites is a floating or undefined node any more. The cold-start rows stay pending with a reason that starts with 'tool:' and quotes the first wild iterate, and the block benches (rdy_ramp, ldo, the controller and the shifter on their own) stand in for the whole-IP run.

## After the repairs below Rdy

The next round found three stops that came before Rdy once the detector's bias was opened for the draw below Rdy and the SSHI switch got a defined power-up state: the detector's floating tails and sense nodes (19.4 ms), the SSHI's floating latch deciding at a supply below a threshold (19.4 ms), and the window comparator's output without capacitance (17.7 ms in the below-Rdy deck at fast). Each is fixed in the circuit and has its own note. The cold start at tt then reaches Rdy at about 0.239 s and stops at the same fan-out: the largest residual is 0.686 A in the LINKOFF shifter's input stage (`xshift_link.x6`, source at -7.6 V) and then 114 V appears on the gate of a VBOOT link finger in the bridge (`xbridge.x601`), at 0.238995 s. The steady-state and quiescent decks, whose VS ramp now passes, stop at their own Rdy at 1.368 ms with RDY itself at 27.6 V and 93.0 V on the gate of the one-shot's reset input (`xpulsegen.xmr1n`). The rows stay pending with 'tool:' reasons.

## Isolating the stop in the steady-state deck

The steady-state and quiescent decks reach their Rdy 1.37 ms into the run, so a hand run of the quiescent deck on the schematic netlists shows the stop in 11 s (at 1.3654 ms at tt). We used it to find which loads of RDY take part, each case a hand-run netlist with one input tied to ground:

| case | stop |
|---|---|
| as drawn | 1.3654 ms, first wild iterate in the one-shot's reset NAND (`xpulsegen.xmr1n`, drain at -15.7 V with 1.69 A) |
| LINKOFF shifter input tied low | 1.4885 ms |
| one-shot's RDY input tied low | 1.3653 ms |
| controller's RDY input tied low | 1.3653 ms, first wild iterate in the LDO's RDY buffer (`xldo.xmr1n`, RDYB at -2.77 V with 0.19 A) |
| controller's and one-shot's RDY inputs both tied low | 1.5128 ms |
| as drawn, 100 ns maximum step | 1.3673 ms, in the LINKOFF shifter's output stage |

No single load carries the stop. The first wild iterate is in whichever gate RDY or RDYB reaches first, and with RDY unloaded the deck still stops 150 us later in the LDO's feedback comparator and the detector. A fifth circuit fix, 1 pF on RDYB and on RDY (a hand-run netlist), stopped at 1.375 ms with the first wild iterate again in the RDY buffer (`xldo.xmr1p`, RDYB at 16 V with 2.2 A). With the probe's clamp the deck runs through, and the waveforms show RDY rising in about 1 us, LINKOFF following at once and the LINKOFF shifter flipping within the next steps, all as designed. We did not keep the 1 pF.

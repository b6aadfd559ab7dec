# Whole-IP sequence check: windows whose edges fell on the flip

**Failed.** The cold starts at every corner and the steady-state cycle at fast failed their sequence checks with two pulses in one half period and none in the next (failure note on the first flips). The bench, not the circuit, made most of that failure.

**Cause.** The check counted pulse starts in half periods [k h, (k + 1) h) with h = 2.5 ms. The transducer in the whole-IP decks is a current source I sin(2 pi f t), so its current crosses zero at k h, on the edges of those windows, and the flip belongs at that zero. A flip a few microseconds early fell in the half period before its zero and one a few microseconds late in the one after. The first flip after mode 2 comes off the clamp, from the detector's slope path, 130 to 190 us after its zero, and a later flip on the clamp that came before its zero then fell in the same half period. In the CI run of commit 04f717d the cycle at fast failed on a flip 7 us before its zero (9.9933 ms), which the detector bench's trip lag on the clamp would count as on time. The architecture asks for one pulse for each zero crossing of the current (the controller's "one pulse per zero crossing").

**Fix.** The check (tcl/wholeip.tcl, wholeip::sequence, with measure::per_zero) now counts the starts in the window of each zero, [(k - 1/2) h, (k + 1/2) h), centred on the zero, and each window must hold exactly one. The edge that sets MODE2 starts no pulse, so the part of a window between MODE2_VS and the first whole window must hold none; the old check did not look there. The windows are as long as before. A flip more than a quarter period off its zero now fails where before a flip up to a half period late passed. Each bench also prints every pulse's time from its zero. tcltest: zero-windows-count, zero-windows-whole, zero-windows-edges and zero-offsets.

**Result.** `signoff sim signoff/gustharvest.toml coldstart --corner tt` (hand run, schematic with the extracted bridge, SSHI switch and level shifters, working tree on commit a9c1246 with this change): one pulse for each of the six zeros after mode 2, at 185.4, -80.8, -9.9, -84.3, -11.6 and -86.7 us from their zeros, pulse widths 20.929 to 20.936 us against 20.921 us; t_rdy_s 0.233423, vdd_err_pct 1.044, mode2_rise_v 0.6072 V, 164 segments, 7 retries, 103983 steps, 1259.5 s of CPU.

The same hand run at slow and fast (each in a clone of commit 1f3c1f4 with its own run folder) and of the flip command at fast gave one pulse for each zero after mode 2 too:

| run | pulse starts from their zeros (us) | t_rdy_s | vdd_err_pct | mode2_rise_v | CPU |
|---|---|---|---|---|---|
| coldstart, slow | 195.6, -13.8, 46.0, -14.8, 45.2, -21.3 | 0.288091 | 0.992 | 0.3858 V | 1381.4 s |
| coldstart, fast | 186.2, -102.7, -199.4, -105.9, -203.3, -109.1, -206.1 (the last after the last whole window) | 0.202373 | 1.545 | 0.7563 V | 1330.7 s |
| steady-state cycle, fast, code 5 | 144.5, -6.7, -65.8, -6.7, -65.2, -6.8, -65.6 | | | | 1118.8 s |

The cycle at fast gave 79.967 % and 134.76 uW, as in the CI run of commit 04f717d where its check failed.

**What is left.** The detector's conduction path still trips at a fixed clamp current of about 13.5 uA, so the flips on the clamp come early, and by more the smaller the current: at V_OC = 1.2 V by 10 to 87 us at tt and by 103 to 206 us at fast, at V_OC = 2 V by 7 to 66 us at fast (one side is always earlier than the other). At slow one side flips 14 to 21 us early and the other 45 us late. Before the zero the current still flows the way it did, so after a flip 206 us early it moves about I omega t^2 / 2 = 1.6 nC (I = 60 uA) back across C_P, against the roughly 100 nC (40 nF at about 2.4 V) that the flip turns round. That estimate is by hand; no run has compared an early flip with one at the zero. A trip level that follows the current's amplitude has not been tried.

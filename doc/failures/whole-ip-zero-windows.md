# Whole-IP sequence check: windows whose edges fell on the flip

**Failed.** The cold starts at every corner and the steady-state cycle at fast failed their sequence checks with two pulses in one half period and none in the next (failure note on the first flips). The bench, not the circuit, made most of that failure.

**Cause.** The check counted pulse starts in half periods [k h, (k + 1) h) with h = 2.5 ms. The transducer in the whole-IP decks is a current source I sin(2 pi f t), so its current crosses zero at k h, on the edges of those windows, and the flip belongs at that zero. A flip a few microseconds early fell in the half period before its zero and one a few microseconds late in the one after. The first flip after mode 2 comes off the clamp, from the detector's slope path, 130 to 190 us after its zero, and a later flip on the clamp that came before its zero then fell in the same half period. In the CI run of commit 04f717d the cycle at fast failed on a flip 7 us before its zero (9.9933 ms), which the detector bench's trip lag on the clamp would count as on time. The architecture asks for one pulse for each zero crossing of the current (the controller's "one pulse per zero crossing").

**Fix.** The check (tcl/wholeip.tcl, wholeip::sequence, with measure::per_zero) now counts the starts in the window of each zero, [(k - 1/2) h, (k + 1/2) h), centred on the zero, and each window must hold exactly one. The edge that sets MODE2 starts no pulse, so the part of a window between MODE2_VS and the first whole window must hold none; the old check did not look there. The windows are as long as before. A flip more than a quarter period off its zero now fails where before a flip up to a half period late passed. Each bench also prints every pulse's time from its zero. tcltest: zero-windows-count, zero-windows-whole, zero-windows-edges and zero-offsets.

**Result.** `signoff sim signoff/gustharvest.toml coldstart --corner tt` (hand run, schematic with the extracted bridge, SSHI switch and level shifters, working tree on commit a9c1246 with this change): one pulse for each of the six zeros after mode 2, at 185.4, -80.8, -9.9, -84.3, -11.6 and -86.7 us from their zeros, pulse widths 20.929 to 20.936 us against 20.921 us; t_rdy_s 0.233423, vdd_err_pct 1.044, mode2_rise_v 0.6072 V, 164 segments, 7 retries, 103983 steps, 1259.5 s of CPU.

**What is left.** The detector's conduction path still trips at a fixed clamp current of about 13.5 uA. At V_OC = 1.2 V one pin's flips come 81 to 87 us before the current's zero and the other's 10 to 12 us before it (the run above). Before the zero the current still flows the way it did, so after a flip 87 us early it moves about I omega t^2 / 2 = 0.3 nC (I = 60 uA) back across C_P, against the roughly 100 nC (40 nF at about 2.4 V) that the flip turns round. That estimate is by hand; no run has compared an early flip with one at the zero. A trip level that follows the current's amplitude has not been tried.

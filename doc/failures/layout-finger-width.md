# Layout: multi-finger devices drawn 50 times too wide

## What failed

The first gh_sshi layout came out 1 mm tall, and its switch fingers were 500 um long.

## Cause

Magic's sg13_hv_nmos and sg13_hv_pmos generators take `w` as the width of one finger, while the schematic's `w` is the total over `ng` fingers. MA was called with `w 500 nf 50`.

## Fix

Every multi-finger device is drawn with `w` = schematic w / ng (MA and MB as two halves of 50 fingers of 10 um each, MD1 as 150 fingers of 9 um). LVS compares the merged total, so a wrong per-finger width also shows there as a size mismatch.

# Layout: poly resistors not recognised by LVS

## What failed

The first LVS of gh_sshi found no rppd in the layout and left RR and RP unmatched ("the resistor has no EXTBlock (111/0), so it is no device"). DRC was clean.

## Cause

Magic's rppd and rhigh generators draw the body, SalBlock and pSD, but Magic writes no EXTBlock (111/0) into the GDS, and no nSD (7/0) over an rhigh body. The kit's LVS deck recognises the resistors by those layers.

## Fix

tcl/layout.tcl adds the layers to every rppd and rhigh cell after Magic has written the GDS, as the kit's PCell draws them: EXTBlock over the resistor's pSD, and for rhigh also nSD over the pSD along the SalBlock body. The resistors then match (RR, RP in gh_sshi and RKC in gh_bridge), and DRC stays clean. The resistors are drawn with `bar 0` and no guard ring, and their body sits on the substrate, which is GND.

# Layout: DRC errors around the generated transistors

## What failed

The first gh_levelshift GDS had pSD.i, pSD.i1, pSD.j and pSD.j1 errors at the lower end of every gate, TV1.d errors at the MIM top-plate connections, and after the first fix M2.d (Metal2 area) errors on every transistor.

## Cause

With the lower gate contact left out (`botc 0`), the generator pulls the guard ring's implant too close to the gate end. The TopVia1 region had no TopMetal1 margin beyond the cut's own 0.42 um enclosure. With both gate contacts drawn, the lower one is a lone Metal2 pad of 0.07 um2, under the 0.144 um2 minimum.

## Fix

Both gate contacts are drawn, and the lower pad's Metal2 is lengthened downwards. Source and drain stubs are moved 50 nm away from the gate so that they clear the pads by 0.25 um. TopMetal1 is drawn 0.5 um beyond every TopVia1 region. Multi-finger devices join their gates in Metal1 with no gate vias and leave the ring's top side without Metal1, so the gate bar is taken out in Metal1 and the strips leave on Metal2 on either side.

# Level shifters: inputs from the VDD domain floated while VDD was absent

## What failed

At 60 us into a whole-IP run MODE2 and LINKOFF sat at 22 mV over a VDD of 5 mV, held by nothing, and the level shifters that take them into the VS domain had their inputs floating with them. The latch inside each shifter keeps its power-up state through its two capacitors, but nothing stopped a partly powered controller from flipping it while VDD was still coming up.

## Fix

Each shifter gets a HOLD input from the LDO (VS domain, high while VDD is below its window). HOLD drives an NMOS (MHY, 1u/1u) that pulls the latch's y node to ground, which turns MPX on and holds x high, so OUT is low and OUT_B is high. MHY is stronger than the 0.5u/2u MPY that it fights. The third shifter, which carried RDY into the VS domain for the detector enable, is gone, because the LDO now gives that level (RDYVS) directly.

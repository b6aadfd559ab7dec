# Layout: estimated wire loads in the LVS schematic

## What failed

LVS of the first gh_levelshift layout stopped before comparing: "the schematic holds ideal elements, which can't be drawn: XCW1, XCW2".

## Cause

The schematics carry the kit's cparasitic subcircuit as estimated wire loads. Nothing in a layout can match them, and once a block is drawn its wiring capacitance comes from extraction instead.

## Fix

tcl/layout.tcl exports the block's netlist and writes build/layout/CELL.spice without its cparasitic instances, and the block's analog configuration compares the layout against that file. The exported netlist itself is unchanged, so schematic simulations still see the estimates until the schematics drop them.

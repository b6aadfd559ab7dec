# Controller bench: a pulse end outside its fine-step window

## What failed

At ff transistors with worst-case resistors and capacitors at 70 C (`ff_wcs` in `make crossed`), the controller bench stopped with "a pulse ended outside its fine-step window". The first pulse at code 0 ended 16.2 us after it started, and the window closed at 16 us.

## Cause

The pulse width is set by a poly resistor and MIM capacitors, so it follows their product. The bench's windows of short steps were sized for the spread at the three sign-off corners (10.6 to 15.5 us at code 0), and the crossing with both passives at their high end gives the longest width. The circuit works there: every sequence check of the bench passed once the window held the end.

## Fix

The three windows after the pulse starts are 1.5 to 2 us longer, for a spread of 10.6 to 16.2 us, and the check that the ends fall inside them moved with them. The trim code takes up the width spread in the product (0.65 to 1.35 times the nominal width over the eight codes).

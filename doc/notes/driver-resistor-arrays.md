# Resistor arrays of the driver

## Failure

The first drawing of the driver's string block failed the KLayout deck 158 times on psdm.1 and 158 times on
npc.2, and both decks on m1.2 and on the via rules at its top pads.

## Cause

The straight res_high_po of tools/layout_core.py draws its own psdm and npc around each segment. Stacked at a
pitch under 0.95 um, neighbouring segments left slivers of 0.13 um between those layers. A via stack centred on
a transistor's 0.3 um drain bus hung 0.075 um below it, a notch of 0.05 to 0.12 um against the drain strips of
the same net. At the top pads the pad's own cut array and a second via stack overlapped on different grids.

## Fix

tools/layout_strings.py draws one psdm and one npc rectangle over each whole array, so the segments of the
gate-level divider stack at 0.6 um, set by metal 2 between a head's via stack and the next row's head. The via
stack's lower edge now sits on the bus's lower edge, and a pad that has cuts gets no second stack. The block
then passed DRC and LVS, and each resistor's segments add up to the schematic's length in the extraction.

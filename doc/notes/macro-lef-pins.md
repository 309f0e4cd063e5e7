# Macro LEF pins cut to slivers

## Failure

The first LEF abstract of the macro gave each RF pin only a strip of its metal-5 plate: ANT 47 of 1,298 um2,
TXM a 2.02 x 40 um strip of a 37,052 um2 plate, RXP 388 of 426 um2. The rest of every layer was one
obstruction, which closed ANT, RXM, RXP, VDD and three VSS pieces in on metal 5. A connection held to the
2.02 um TXM strip would carry 44.7 mA RMS at 20 dBm against about 45 mA for that width. signoff's LEF check
passed, because each strip lies on its own net's metal.

## Cause

Magic gives a point label only the tile under it, and the via-4 cuts split each plate into thin tiles.
`lef write -hide` then covers everything that is not a pin.

## Fix

tools/layout_macro.py draws a pin-purpose shape (datatype 16) over each whole plate, the VDD column and the EN
and TX_EN pads, and has Magic label every rectangle of those shapes before `lef write -pinonly`, which keeps the
pins to the labels and writes the drawn metal as obstructions. The script fails when a pin's area in the
abstract differs from its pin shape by more than 0.5%. tools/macro_pins.py flood-fills each pin layer past the
obstructions, grown by the layer's spacing and half its width, and fails when no shape of a pin can be reached
from outside the macro. Read that way, the first abstract fails for ANT, TXM, RXM, RXP and VDD.

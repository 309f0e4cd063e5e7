# Contact resistance of the shunt fingers

## Failure

With the RF return and the straps redrawn, the resistance extraction still reads about 8 dB less isolation and
0.17 dB more TX loss than the capacitance-only one at tt, and each drawn unit about 1.5 ohm more than its
schematic channel (unit_ron: TX 3.90 against 2.40 ohm, RX 3.88 against 2.37 ohm at tt; 4.77 and 4.84 ohm at
ss_hot, above the 4.0 ohm of the loss budget's far unit). The aims of the drawing at the worst corner are
missed by a little: 1.80 dB TX loss against 1.7 and 44.6 dB isolation against 45, both at ss_hot.

## Cause

Magic joins each finger's terminal point to its strip through one resistor of 29 to 94 ohm that holds the
strip's diffusion contacts (185 ohm each in Magic's technology) and diffusion. The metal bench shorts those
resistors alone and then every parasitic resistor, on the core alone at tt:

| Line | TX loss (dB) | RX loss (dB) | Isolation (dB) |
|---|---|---|---|
| every parasitic resistor | 0.169 | 0.119 | -8.18 |
| of which the finger contact lumps | 0.064 | 0.077 | -7.41 |

The contact count per micrometre of device is fixed by the contact pitch, so the finger length does not move
it. RX units of 25 fingers of 12.8 um and of 100 fingers of 3.2 um (copies of the drawing, run outside CI)
read 47.7 and 48.0 dB isolation against 48.1 dB with 50 fingers of 6.4 um.

## Fix

Not fixed. The binding rows hold with margin on the resistance extraction (worst 1.80 dB TX loss, 1.60 dB RX
loss, 44.6 dB isolation). A second contact column per strip would halve the lumps but widens every source and
drain strip from 0.33 um to about 0.62 um, which the TX unit's off-capacitance window does not leave room for
without resizing the arms. The unit rows stay as stretch rows with their figures.

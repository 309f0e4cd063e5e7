# Resistance at the shunt fingers' terminals

## Failure

With the RF return and the straps redrawn, the resistance extraction still reads about 8 dB less isolation and
0.17 dB more TX loss than the same netlist with its parasitic resistors shorted, at tt. Each drawn unit reads
about 1.5 ohm more than its schematic channel (unit_ron: TX 3.90 against 2.40 ohm, RX 3.88 against 2.37 ohm at
tt, and 4.77 and 4.84 ohm at ss_hot, above the 4.0 ohm of the loss budget's far unit). The drawing's aims at the
worst corner are missed by a little: 1.80 dB TX loss against 1.7, and 44.6 dB isolation against 45, both at
ss_hot.

## Cause

Magic's reduced network joins each finger's terminal point to its strip or bus through resistors of 7 to
160 ohm. They hold the strip's diffusion contacts (185 ohm each in Magic's technology) and the diffusion, and
whatever of the strap the reduction folded in, which the netlist does not tell apart. The metal testbench
shorts those resistors alone, and then every parasitic resistor, on the core alone at tt:

| Line | TX loss (dB) | RX loss (dB) | Isolation (dB) |
|---|---|---|---|
| every parasitic resistor | 0.169 | 0.119 | -8.18 |
| of which those on a finger's terminal | 0.064 | 0.077 | -7.41 |

Most of what isolation loses sits at the fingers. The number of contacts per micrometre of device is set by
the contact pitch, not by the finger length, and two copies of the drawing run outside CI at tt agree: RX units
of 25 fingers of 12.8 um and of 100 fingers of 3.2 um read 47.7 and 48.0 dB isolation, against 48.1 dB with
50 fingers of 6.4 um.

## Fix

Not fixed after two recorded attempts, the finger lengths above, which are the drawing's only knob that
leaves the units' off capacitance in place. The binding rows hold with margin on the resistance extraction (worst 1.80 dB TX loss, 1.60 dB RX
loss, 44.6 dB isolation). A second contact column per strip would halve the contacts' share, but it widens every
source and drain strip from 0.33 um to about 0.62 um, and the TX unit's off-capacitance window leaves no room
for that without resizing the arms. The unit rows stay stretch rows with their figures.

# RF return of the drawn core

## Failure

Extracted with resistance as well as capacitance, the first drawing of the core read 2.98 dB TX loss, 20.9 dB
isolation and 2.91 dB RX loss at tt, against 1.545, 56.4 and 1.361 dB on its capacitance-only extraction. The
capacitance-only extraction, which CI judged, could not show it.

## Cause

Each RX unit returned its source current to the VSS line through a 0.6 um by 115 um metal-2 tie, about 27 ohm
beside a 2.4 ohm channel, and the whole core reached its one vss label at the left end through a 2 um metal-2
rail and the 3 um substrate ring. At 14 dBm the tie carried 2.7 times the kit's metal-2 current limit.

## Fix

tools/layout_core.py now returns every shunt's current on the top metals to VSS pins beside the shunt:

- An RX unit's source bus is stacked from metal 1 to metal 5 and drops as a plate of metal 4 and 5, as wide as
  the device, into a 12 um vss band that lies over the unit's rails.
- A TX unit's bottom DC-block plates (metal 3) run straight down into an 18 um band of metal 3, 4 and 5.
- C_ANT, C_TXM and C_RXM return through their own bottom plates into the band under them.
- VSS is drawn in five pieces, each labelled (far TX stack, near TX pair with C_TXM, antenna, near RX pair with
  C_RXM, far RX unit). signoff takes them as joined by the level above (`joined = ["vss"]`). Only the antenna's
  piece touches the metal-2 bias rail, which holds the bias resistors, the discharge devices' bodies and the
  substrate ring, so the substrate has one tie.

The core's small-signal rows are now judged on the resistance-and-capacitance extraction at every corner in
signoff/hurpi_core.toml, and the planted fault rx_source_tie (the old tie put back) must fail its isolation
row there. What the metal still costs is in doc/notes/finger-terminal-resistance.md.

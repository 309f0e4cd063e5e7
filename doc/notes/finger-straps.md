# Finger straps of the shunt devices

## Failure

The shunt fingers were 32 um (RX) and 42.5 um (TX) long, strapped by single 0.23 um metal-1 strips fed from
opposite ends: about +2.2 ohm on a 2.4 ohm RX unit and +1.8 ohm on each 1.1 ohm TX device. With only the VSS net
made ideal, the resistance extraction still read 47.5 dB isolation and 1.72 dB TX loss at tt. The long fingers
had been chosen to keep the extracted device count, and so the transients' time, down
(doc/notes/extraction-time.md).

## Cause

A strip's resistance grows with the finger's length while the number of strips in parallel falls with it, so
the strap's share of the unit grows with the square of the finger length.

## Fix

The devices keep their widths (2 x 680 um a TX stack, 320 um an RX unit) and are drawn with 100 fingers of
6.8 um and 50 fingers of 6.4 um. A strip's metal-1 strap is then about 1.2 ohm, and 50 (TX) or 25 (RX) strips
in parallel bring it to 0.05 and 0.09 ohm a side. The device count is solved in the simulated netlist instead:
`make core` merges the fingers of the capacitance-only extraction that share every terminal net into one
instance with nf (tools/core_netlist.py), so the whole-switch transients see 12 shunt devices, as before. The
resistance extraction keeps every finger, since its fingers have their own terminal nodes.

Merging gives each device one set of the kit's body resistors (rbodymod) instead of one set a finger in
parallel. On the long-finger drawing at tt it moved sp_tx from 1.545 to 1.591 dB and sp_rx from 1.361 to
1.412 dB, and with rbodymod = 0 in a copy of the model file both netlists read 1.5416 dB, so the whole
difference is that network. The merged netlist behaves as the schematic unit does.

The shorter fingers took about 4 fF off the TX unit's off capacitance at ff_hot, which then read 129.0 fF
against the 130 fF of its row. The TX p-wells now reach 1 um further past the devices on three sides
(618.6 um2 a device), and the unit reads 133.8 to 174.3 fF over the four corners.

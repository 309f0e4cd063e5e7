# TX arm detuned by the drawn core

## Failure

On the first extraction of the drawn core, the whole switch read 1.96 dB of transmit loss at ss_hot and 1.88 dB
at tt, against 1.62 and 1.54 dB on the schematic with estimated wire loads (`signoff sim signoff/hurpi.toml
sp_tx`, Magic's well capacitors left out as in the configuration). The core alone with ideal ports read 1.99 dB
at ss_hot against the 2.0 dB limit.

## Cause

Each DC block is a 6 x 3 array of 30 um MIMs whose bottom plate, on metal 3, sits over the substrate. That adds
about 244 fF from every d1 island to VSS, and the drain, middle and source straps add about 100 fF across each
device. The off TX unit, extracted, reads 528 fF at 2.45 GHz against 151 fF on the schematic, and 152 fF once
Magic's wiring capacitors are taken out, so the devices match and the difference is wiring. The inner and port
nodes of the TX arm were then far over their tuned capacitance. Moving the block's bottom plate to the RF side
gave the same loss, so the layout alone could not recover it.

## Fix

The TX arm's node MIMs were retuned on copies of the extracted netlist at the four corners: c_txm from 20 x 20 to
12.5 x 12.5 um, c_txp removed (the far unit and its wiring form the port node, as on the RX arm), and c_ant from
two plates of 22 x 22 to 21.5 x 21.5 um for the extra antenna wiring. The extracted switch then reads:

| Corner | TX loss (dB) | Isolation (dB) | TX-mode return loss (dB) | RX loss (dB) | RX-mode return loss (dB) |
|---|---|---|---|---|---|
| tt | 1.545 | 56.4 | -16.6 | 1.362 | -21.9 |
| ss_hot | 1.616 | 50.9 | -19.4 | 1.466 | -16.9 |
| ss_cold | 1.574 | 56.8 | -19.7 | 1.423 | -16.9 |
| ff_hot | 1.572 | 54.6 | -14.2 | 1.369 | -16.5 |

These are `signoff sim` runs of sp_tx and sp_rx at commit 04c6ebd.

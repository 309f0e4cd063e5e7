# TX shunt off capacitance and the finger count

## Failure

With the well junctions sized from the drawn core and the island bias taken from the driver at each corner, the
shunt_off bench read one hurpi_tx_shunt unit at 2.45 GHz as 129.9 fF at ff_hot with 20 fingers a device, below
the 130 fF lower bound of the row tx_shunt_off_capacitance. With 10 fingers the same unit read 185.1 fF at
ss_hot, above the 185 fF upper bound.

| Corner | V_OFF from the driver (V) | TX Cp at V_OFF, 20 fingers (fF) | TX Cp at 1.0 V, 20 fingers (fF) |
|---|---|---|---|
| tt | 1.015 | 147.9 | 148.1 |
| ss_hot | 0.903 | 168.3 | 166.3 |
| ss_cold | 0.934 | 164.2 | 163.0 |
| ff_hot | 1.096 | 129.9 | 131.2 |

## Cause

The drawn p-wells are smaller than first estimated (499 um2 a device against 760 um2), which takes capacitance
off the floating-body chain, and the driver holds the islands at 1.096 V at ff_hot, whose extra reverse bias
takes another 1.3 fF. The finger count moves the unit the other way through the drain and source perimeter and
the p-well perimeter, so it sets where the unit sits in the window.

## Fix

Each TX device is drawn with 16 fingers of 42.5 um (w = 680 um kept), and each RX device with 10 fingers of
32 um. The schematic units read 132.7 to 172.5 fF (TX) and 115.5 to 142.3 fF (RX) over the four corners. Fewer,
wider fingers also keep the extracted netlist small enough for the transient benches (doc/notes/extraction-time.md).

## Later

The short fingers of the redrawn core (100 and 50 fingers, doc/notes/finger-straps.md) and their smaller deep
n-well perimeter took the TX unit to 129.0 fF at ff_hot. Each TX p-well now reaches 1 um further past its device
on the left, the right and the outer side (618.6 um2), and the unit reads 133.8 fF at ff_hot and 174.3 fF at
ss_hot.

# TX shunt off capacitance at ff_hot

## Failure

The shunt_off bench, with the island bias taken from the driver at each corner, read the off capacitance of
one hurpi_tx_shunt unit at 2.45 GHz as 129.9 fF at ff_hot, below the 130 fF lower bound of the project's row
tx_shunt_off_capacitance. The netlists were those of the working tree at 04:22 UTC on 2026-12-24, with the well
junctions sized from the drawn core.

| Corner | V_OFF from the driver (V) | TX Cp at V_OFF (fF) | TX Cp at 1.0 V (fF) | TX Rp at V_OFF (kohm) |
|---|---|---|---|---|
| tt | 1.015 | 147.9 | 148.1 | 6.38 |
| ss_hot | 0.903 | 168.3 | 166.3 | 5.74 |
| ss_cold | 0.934 | 164.2 | 163.0 | 5.79 |
| ff_hot | 1.096 | 129.9 | 131.2 | 6.84 |

## Cause

Two changes add up at ff_hot. The unit at ff_hot and 1.0 V went from 137 fF in the earlier shunt tables to
131.2 fF on these netlists, whose well junctions follow the drawn core and are smaller than first estimated
(493 um2 of p-well per device against 760 um2). The driver then holds the islands at 1.096 V there, and the extra 0.1 V of reverse bias on the drain and source
junctions takes another 1.3 fF off. At the other corners the margin to the 130 to 185 fF window is at least
16 fF. Fast transistors at -40 C and 1.98 V, a crossing outside the specification's corners, hold the islands at
1.131 V and give 127.4 fF (Crossings, Rows).

## Fix

Not made here. The unit misses the bound by 0.1 fF. Either the row's window is moved down once the sp_tx and
sp_rx rows at ff_hot show that the TX arm's tuning holds at 129.9 fF per unit, or V_OFF at ff_hot is brought
back towards 1.0 V, where the unit reads 131.2 fF at ff_hot. The second does not cover the cold fast crossing.

# Driver island charging

## Failure

With BTX fed only through the two diode-connected PMOS devices, the TX islands (three loads of 5 kohm and 50 pF in the block testbench) reached 0.20 V at 1 us and 0.53 V at 10 us after release at tt, against a V_OFF of 0.94 V.

## Cause

At currents of tens of microamperes each pfet_01v8 diode (20 um / 0.15 um) drops about 0.8 V, so the pair leaves little of the 1.8 V supply to drive BTX, and the charging current is small well before BTX nears V_OFF. Close to V_OFF the pair runs in weak inversion with a slope near 130 mV per decade, and the pull-down current of about 75 nA is the only bias. The final approach therefore has a time constant of the order of 100 us on 150 pF. No class-A stage with 0.1 uA of bias can settle that load within 1 us.

## Fix

An nfet_01v8 follower (20 um / 0.18 um, gate driven to VDD) drives BTX from VDD for about 0.5 us after each TX release, then turns off. A third release-permit cell (300 kohm, 1.8 pF) times the window, and a NOR gate keeps the follower off whenever the island pull-down is on. The follower settles near VDD minus its threshold, which is just under V_OFF at tt, so the diodes and the pull-down only have to close the last 0.1 V or so at tt.

| Corner | Island at 1 us after release (V) | V_OFF held (V) |
|---|---|---|
| tt | 0.82 | 0.94 |
| ss_hot | 0.72 | 0.98 |
| ss_cold | 0.69 | 0.61 |
| ff_hot | 0.96 | 1.42 |

## Remaining behaviour

A TX_EN glitch shorter than the island discharge restarts the window while the islands are still charged. The follower then carries them above V_OFF (0.95 V at tt and 1.15 V at ff_hot, 0.9 us after a 20 ns glitch), and the 75 nA pull-down needs hundreds of microseconds to bring them back. The real TX shunt discharges its island within 30 ns, so the testbench stub, which has no discharge switch, overstates this. It should be checked again with hurpi_tx_shunt in place.

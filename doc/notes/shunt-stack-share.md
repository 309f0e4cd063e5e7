# TX stack swing share

Without feed-forward capacitance the upper device of hurpi_tx_shunt carries 59% of the stack's swing at 14 dBm and tt, because the mid node and the upper body are loaded to ground through the junctions and the deep n-well.

A 7 x 7 um feed-forward MIM to the upper gate together with an 8 x 8 um one to the mid node overcompensates (40% upper, 61% lower). The balance is close to the ratio of the two capacitors, and 7.2 x 7.2 um to the upper gate with 3.2 x 3.2 um to the mid node gives 50% to 52% for each device at every corner from 12 to 17 dBm.

With those two capacitors alone the upper body junction reaches 0.2 V of forward bias at 17 dBm, and 0.5 V with 1.2 times the incident swing, at tt. A 4 x 4 um MIM from the RF pin to the upper body makes the body follow the drain more closely and keeps that junction at or below 0 V at 17 dBm with the incident swing.

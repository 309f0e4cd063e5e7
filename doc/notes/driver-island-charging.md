# Driver island charging

## Failure

With BTX fed through two diode-connected pfet_01v8 devices and a 0.5 us follower boost, a probe from receive into transmit at tt read the near stack's d1 at 0.40 V 1 us after the edge and 0.73 V at 40 us, against a V_OFF of 0.94 V, with 0.36 uA still drawn at 38 to 40 us. At ff_hot the supply drew 9.3 uA over 1 to 2 us. The p1db bench starts from the transmit operating point, so the first tens of microseconds of a packet, on a weakly biased stack, were never tested.

## Cause

Each d1 island charges through 60 kohm into its 32.7 pF DC block, about 2 us a time constant, and the boost settled near VDD minus a threshold rather than at V_OFF. Close to V_OFF the diodes ran in weak inversion on the 75 nA pull-down, so the last 0.2 V took tens of microseconds. A class-A bias of 0.1 uA cannot settle 196 pF of islands within microseconds.

## Fix

The islands are now charged in three phases from one V_OFF string (see Driver V_OFF spread).

1. Precharge. On a transmit request, once the RX shunt gates are up (one permit delay), the driver releases the BTX ground and switches low-value resistors across the string, which then carries tens of microamperes. The TX stacks are still on, and xdis ties s2 to BTX, so d1, mid and s2 of every unit follow BTX through the conducting stack. GTX falls one further permit delay (250 kohm, about 270 ns at tt) later.
2. Strong hold. The strong resistors stay on for about 2 us after the release (a permit cell of 1 Mohm and 1.8 pF), so the d1 islands finish through their 60 kohm against a stiff BTX.
3. Hold. The string then returns to 0.15 uA, and the followers only replace leakage.

The strong resistor ratio is trimmed so that the strong and the hold levels agree within about 20 mV over the corners. The island bench steps the whole switch from receive into transmit (50 ohm at TX and ANT, the LNA model at RX) and compares every island node (d1, mid and s2 of the three TX units) with the transmit operating point. island_ready_us is the time from the TX_EN edge until every node stays within 50 mV of that point. The voltages and slopes are read at 8 us.

| Corner | island_ready_us | Largest island error at 8 us (mV) | d1 slope at 8 us (mV/us) | V_OFF (V) |
|---|---|---|---|---|
| tt | 0.47 | 13.6 | -0.20 | 1.015 |
| ss_hot | 0.60 | 6.0 | 0.30 | 0.903 |
| ss_cold | 1.88 | 10.1 | 0.51 | 0.934 |
| ff_hot | 0.38 | 14.8 | -0.68 | 1.095 |

The island power bench repeats the step from receive, finds island_ready_us the same way, and then applies 14 dBm at that time (benches/island_power.sp, at ff_hot and ss_cold). The loss and the device peaks are read over 100 ns, 25 ns after the tone starts, and compared with the same tone applied from the transmit operating point.

| Corner | island_ready_us | Loss at ready (dB) | Loss settled (dB) | Gate to channel (V) | Drain to source (V) | Junction, largest forward (V) |
|---|---|---|---|---|---|---|
| ff_hot | 0.36 | 1.576 | 1.576 | 1.59 | 0.99 | -0.53 |
| ss_cold | 1.87 | 1.669 | 1.669 | 1.40 | 0.91 | -0.35 |

The precharge and the strong hold cost charge on every entry into transmit, above the static current 392 pC at tt, 355 pC at ss_hot, 269 pC at ss_cold and 495 pC at ff_hot (island bench, entry_charge_pc). About 200 pC of that is the island charge itself. The static current in transmit is the string and follower current given in Driver V_OFF spread. The TX release now comes about 390 ns after the TX_EN edge at tt (520 ns at ss_cold) in the driver block testbench, against 110 ns before, which the settling row allows for.

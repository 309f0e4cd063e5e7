# Permit fall window

## Failure

The logic testbench let every permit fall at the same instant as its input. In the transistor driver a permit falls only when xreset, a 1 um NMOS, has discharged its MIM below the lower threshold of the permit's Schmitt trigger, so a pin that returns within that time finds the permit still up. With a fall delay of that order in the harness, the unchanged logic broke the testbench's own release-order rules. For example, TX_EN low for 161.1 ns out of transmit grounds the islands at 160 ns, and when TX_EN returns 1.1 ns later tx_isolate falls at once on the still high tx_permit, so the TX arm is released with the islands grounded only a moment before. The two arms are never released together, because tx_en and its complement exclude each other.

## Permit fall

permit_tran steps the input of each permit size of the driver through a driver inverter, with each permit loading a nand3 input, and reads the delay from the input's midpoint to the permit's. The fall is read after 9.9 us high, with the MIM charged to VDD, at step limits of 100 ps and 25 ps, which agree within 0.03 ns.

| Permit | Rise tt | Fall tt | Fall ss_hot | Fall ss_cold | Fall ff_hot |
|---|---|---|---|---|---|
| release (100 kohm, 1 pF) | 114.4 ns | 3.94 ns | 6.23 ns | 5.66 ns | 2.88 ns |
| tx permit (250 kohm) | 271.7 ns | 3.96 ns | 6.26 ns | 5.69 ns | 2.88 ns |
| gate timer (1 Mohm) | 1059 ns | 3.99 ns | 6.32 ns | 5.75 ns | 2.91 ns |
| strong timer (1 Mohm, 1.8 pF) | 1926 ns | 6.86 ns | 10.7 ns | 9.78 ns | 5.01 ns |

## The window in the transistor driver

driver_window runs the driver with the core's six shunt units (each RF node returned through 50 ohm) from the transmit operating point. A first run with long windows finds when the islands are grounded after TX_EN falls and released after it rises. The second run returns TX_EN at nine tenths of the permit's fall after each of those instants, the longest exposure that still finds the permit up. The same run reads how soon the islands of one unit (d1, mid and s2) stay within 50 mV of their operating point after an ordinary entry from receive (TX_EN low for 600 ns).

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| islands grounded before the TX release (ns) | 4.3 | 7.0 | 6.6 | 3.1 |
| tx_permit when TX_EN returns (V) | 1.80 | 1.62 | 1.63 | 1.98 |
| TX release after the TX_EN return (ns) | 0.13 | 0.23 | 0.31 | 0.08 |
| TX gate at the release (V) | 1.58 | 1.44 | 1.45 | 1.68 |
| s2, mid, d1 at their lowest (V) | 0.66, 0.50, 0.88 | 0.56, 0.45, 0.76 | 0.50, 0.41, 0.80 | 0.81, 0.58, 0.92 |
| their operating point (V) | 1.015 | 0.903 | 0.934 | 1.095 |
| islands within 50 mV after the TX_EN return (us) | 0.33 | 0.43 | 1.78 | 0.25 |
| the same after an ordinary entry from receive (us) | 0.48 | 0.64 | 2.04 | 0.38 |
| islands released before the RX release (ns) | 4.2 | 6.5 | 6.0 | 3.0 |
| RX release after the TX_EN return (ns) | 0.21 | 0.30 | 0.31 | 0.13 |
| highest island (V) | 0.31 | 0.27 | 0.32 | 0.29 |
| largest TX node excursion, window and ordinary (mV) | 191, 210 | 136, 137 | 172, 183 | 194, 204 |

The transistor driver therefore behaves as the logic view does. In the TX case the islands fall through a still conducting stack (its gates at 1.44 V or more) and the TX arm is released before they are charged again, so they recover through their own resistors. They are back within 50 mV sooner than after an ordinary entry from receive at every corner, because they fell only part of the way to 0 V (mid, the deepest, by 47% to 56%). Switching is specified with the power amplifier off and full power only from island_ready_us, so the case adds no stress. In the RX case the islands rise to about 0.3 V for a few nanoseconds and fall back while the RX gates are still up, and the TX node moves less than in an ordinary mode change.

## Fix

The harness gives every permit a fall delay, 4 ns (7 ns for the strong timer) in the nominal harness and 6.5 ns (11 ns) in the slow one, from the table above. A phase of the islands or the gates no longer than a permit fall is merged into the phases around it before the release-order rules are applied, because the permit still treats it so and the driver recovers from it as from an ordinary mode change. A new sweep calls every mode change off after 0.4 ns to 699.4 ns in 1 ns steps, so that the pins return within the fall of every permit that the change let go. Pins that change in one time step are now assigned together. Assigned one after the other, they produced zero-width pin states that the logic and the delays answered to.

| Logic testbench, unchanged logic | Checks | Failures |
|---|---|---|
| fall delays, strict rules, pins assigned one after the other | 474402 | 2939 |
| fall delays, strict rules, pins assigned together | 466194 | 273 |
| fall delays, phases within a fall merged, pins assigned together | 466194 | 0 |

The 273 failures all fall within a permit fall of a permit's input: the TX release of the example above, the RX release right after the islands were released for a few nanoseconds, and the islands grounded or released within a fall of the gates' own change. With zero fall delay the same testbench fails nothing.

The figures are from `make permit` at commit 68c8c43 (permit_tran and driver_window at tt, ss_hot, ss_cold and ff_hot, 7 min 48 s on two cores, about 2 min per run).

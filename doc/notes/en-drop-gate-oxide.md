# EN drop gate oxide

## Failure

The row en_drop_gate (glitch.en_drop_vgc_v, at most 1.98 V at ff_hot) read 2.0163 V. The peak is on the far TX stack S_T2 at 1199.7 ns, the end of the window, after the driver has grounded BTX. In the isolated window (1200 to 1300 ns) S_T2 read 2.0249 V gate to channel with 0.083 V drain to source, the near stacks read 1.983 V, and the bench printed BTX at -31 mV at 1300 ns.

## Cause

The islands do not sit below 0 V. A copy of the ff_hot glitch deck, run to 2000 ns, gives these levels with 14 dBm on the TX port. Levels are averages over whole tone periods (408.16 ps), and the amplitude is that of the tone over 40 periods from 1250 ns.

| Node | Level, 1200 to 1300 ns (mV) | Level, 1700 to 1990 ns (mV) | Slope, 1700 to 1990 ns (mV/us) | Tone amplitude (mV) |
|---|---|---|---|---|
| BTX | 0.09 | 0.06 | 0.00 | 31 |
| S_T2 d1 | 1.40 | 1.36 | 0.00 | 218 |
| S_T2 mid | 1.36 | 1.32 | 0.00 | 162 |
| S_T2 s2 | 1.38 | 1.34 | 0.00 | 134 |
| S_T2 gate of M1 | 1978.16 | 1979.98 | 0.00 | 197 |
| S_T2 gate of M2 | 1978.65 | 1979.98 | 0.00 | 142 |

The discharge switch of S_T2 couples a 31 mV ripple from its s2 node onto BTX, and the -31 mV at 1300 ns is one sample of that ripple. The gates were still 2 mV low from 1200 to 1300 ns, recovering from the island discharge, and had settled by 1500 ns. The S_T2 peak read 2.0249 V in the isolated window and 2.0250 V from 1300 to 2000 ns, so the state is settled by 1300 ns.

In the isolated state S_T2 shorts the PA at the TX port and carries about 0.16 V peak across its stack. Each gate follows the middle of its channel, so the gate-to-channel peak is VDD less the island level (1.3 mV), plus half the device's drain-to-source peak (41 mV), plus about 5 mV by which the gate of M1 lags its channel. The en_drop window ends 85 ns after BTX is grounded and reads 9 mV less, because the gates are still recovering there.

With the gate at VDD over a 0 V island, any swing puts the peak above 1.98 V, so a lower swing cannot meet the row on its own. In the on state the gate must sit at least 45 mV below the island level at 1.98 V. Two checks with ideal sources on the same deck confirm the size of that shift.

| Check | en_drop_vgc_v (V) | Isolated, S_T2 (V) |
|---|---|---|
| TX output stage fed from an ideal 0.97 VDD | 1.957 | 1.966 |
| Island ground returned to an ideal 0.03 VDD | 1.958 | 1.966 |

## Attempts

| Attempt | Change | en_drop_vgc_v (V) | Isolated vgc (V) | Other effects | Run |
|---|---|---|---|---|---|
| Base | None | 2.0163 | 2.0249 | RX loss 1.4636 dB at ss_hot, V_OFF 1.0153 V and supply 0.220 uA at tt, settling 0.5233 us and break-before-make gap 309.1 to 325.2 ns at ss_cold | B1 to B6 |
| 1 | The TX output stage is fed from a node at 0.97 VDD, held by a 40 Mohm divider in every mode and by a 2.6 kohm divider of the same ratio for about 1 us each time the TX shunts turn on | 1.8745 | 1.9580, and 1.9665 after 1.3 us | RX loss 1.4680 dB, V_OFF 1.0153 V, supply 0.255 uA in transmit and 0.036 uA in receive and isolate, about 17 pC each time the TX shunts turn on, settling 0.5300 us (transmit to receive 0.361 us against 0.339 us), break-before-make gap 308.7 to 323.9 ns, glitch_vds_v 1.230 V against 1.358 V | A1 to A6 |
| 2 | The island ground returns to a floor at 0.03 VDD, held by a 75 ohm divider for one permit delay (length 250) after each ground and by a 40 Mohm divider after that | 1.9187 | 1.9620, and 1.9610 after 1.3 us | RX loss 1.4688 dB, V_OFF 1.0153 V, 0.66 mA at tt during the strong phase (about 200 pC each time the TX shunts turn on), the floor falls at 1.1 mV/us with the tone on | C1 to C3 |

A first version of attempt 1 switched the hold divider off in transmit. With the planted fault tx_drive_from_rx applied to that driver, sp_tx at tt read 1.545 dB and the fault went unseen (run F1), because the faulted output stage then had no supply in transmit. Holding the level in every mode costs 35 nA at tt in transmit, and the same fault then reads 3.408 dB (run F2).

Attempt 2 was dropped. With the tone on, the islands of S_T2 pass about 0.2 uA into its two bodies, which a grounded BTX supplies (196 nA through the island ground in the base deck). The device models' junction currents account for less than 0.1 nA of it, and a 400 ns isolate run gives 0.17 uA at the bench's 20 ps step and 0.70 uA at 5 ps, so the mechanism is open. Against the 1.2 Mohm of the hold divider it pulls the floor down, and a hold stiff enough to stand it would draw microamperes.

## Fix

Attempt 1, with the hold divider drawn in res_high_po instead of res_xhigh_po, because res_xhigh_po loses its
temperature coefficient in ngspice and can give a false operating point. The on-state gate level of the TX
stacks is 0.97 VDD, from a node that feeds the TX output stage (cells/hurpi_driver.spice, tx gate level). The
hold divider is 16 Mohm (0.48 and 15.5 Mohm) and draws 0.11 uA at tt in every mode. In an operating-point deck
of the two dividers alone at each corner (build/dev/endrop/tune/hp) the hold level is 0.9699 to 0.9700 VDD and the level
with the 114 kohm charging divider 0.9698 to 0.9703 VDD over the four corners.

On the working tree at 06:55 UTC with this driver, `signoff sim signoff/hurpi.toml glitch --corner ff_hot`
read en_drop_gate 1.8752 V and en_drop_drain 1.2278 V, and `signoff sim signoff/hurpi.toml idd --corner tt`
read 0.333 uA in transmit and 0.114 uA in receive and isolate. The planted fault tests/faults/tx_drive_from_rx.patch
follows the changed line of xtx_drive.

## Runs

Base, A, C and F runs are `signoff sim CONFIG BENCH --corner CORNER -j 1 --out FOLDER` from the project root (-j 2 for B6), where CONFIG is a copy of signoff/hurpi.toml whose driver is the attempt's copy in build/dev/endrop. They simulate the extracted core build/extracted/hurpi_core_wells.spice with the schematic driver, on the working tree between 06:06 and 06:45 UTC, whose cells, benches and extraction are those of commit 4d1d60b. The diagnosis, the ideal checks and the figures after 1.3 us ran `ngspice -b run.sp` on a copy of the ff_hot deck and cells that signoff wrote at 05:37 UTC (build/signoff/hurpi.sim.glitch/spec/glitch/ff_hot), with the record lengthened to 2000 ns and, for the attempts, the attempt's driver in place of the original. The date is 2026-12-24.

| Run | Bench and corner | Driver | Start (UTC) |
|---|---|---|---|
| B1 | glitch, ff_hot | cells/hurpi_driver.spice | 06:33 |
| B2 | sp_rx, ss_hot | cells/hurpi_driver.spice | 06:07 |
| B3 | island, tt | cells/hurpi_driver.spice | 06:07 |
| B4 | idd, tt | cells/hurpi_driver.spice | 06:10 |
| B5 | settle, ss_cold | cells/hurpi_driver.spice | 06:36 |
| B6 | function, ss_cold, 5 samples | cells/hurpi_driver.spice | 06:41 |
| A1 | glitch, ff_hot | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:30 |
| A2 | sp_rx, ss_hot | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:27 |
| A3 | island, tt | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:30 |
| A4 | idd, tt | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:30 |
| A5 | settle, ss_cold | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:33 |
| A6 | function, ss_cold, 5 samples | build/dev/endrop/attempt1b/hurpi_driver.spice | 06:33 |
| F1 | sp_tx, tt | build/dev/endrop/fault1/hurpi_driver.spice | 06:28 |
| F2 | sp_tx, tt | build/dev/endrop/fault1b/hurpi_driver.spice | 06:27 |
| C1 | glitch, ff_hot | build/dev/endrop/attempt2/hurpi_driver.spice | 06:21 |
| C2 | sp_rx, ss_hot | build/dev/endrop/attempt2/hurpi_driver.spice | 06:18 |
| C3 | island, tt | build/dev/endrop/attempt2/hurpi_driver.spice | 06:18 |
| Diagnosis | glitch deck copy, ff_hot, 2000 ns | as signoff wrote it at 05:37 | 05:41 |
| Ideal checks | glitch deck copy, ff_hot, 2000 ns | with an ideal source added | 05:51 |
| Sink | glitch deck copy, ff_hot, 2000 ns, current probes on BTX | as signoff wrote it at 05:37 | 06:18 |
| Step | 400 ns isolate, 20 ps and 5 ps steps | as signoff wrote it at 05:37 | 06:24 |

# Hurpi

Hurpi is a 2.4 GHz transmit/receive antenna switch for the Bluetooth Low Energy radio of a SKY130 chip. It
connects the antenna either to the power amplifier or to the low-noise amplifier, with at least 30 dB of
transmit-to-receive isolation from 1.62 V to 1.98 V and from -40 C to 85 C. Neither path holds a series
transistor. Each arm is a two-stage lumped Pi ladder of two series inductors, with a shunt switch and a MIM
capacitor at each inner node. With its shunts off an arm passes the signal as a lumped line, and with them on
the first inductor resonates into a high impedance at the antenna while the two shunts divide down what leaks
past it. The transmit shunts are stacked nfet_01v8 pairs in deep n-well between MIM DC blocks, biased at
V_OFF while off, and a break-before-make driver follows the TX_EN pin.

```
                                     ANT
                                      |
  TX --+-- L_T2 --+-- L_T1 -----------+----------- L_R1 --+-- L_R2 --+-- RX
       |          |                   |                   |          |
     S_T2       S_T1          C_ANT, R_LINE             S_R1       S_R2
   far stack  near stack                             near single  far single
       |          |                   |                   |          |
      VSS        VSS                 VSS                 VSS        VSS

  TX_EN, EN --> hurpi_driver --> GTX, BTX (S_T1, S_T2)   GRX (S_R1, S_R2)
```

Each arm is about 90 to 100 degrees long in total (89 degrees receive, 99.5 degrees transmit at tt from
`python3 -m hurpi.figures budget`) rather than two quarter waves. Two textbook quarter-wave sections with inductors of Q = 10 lose more than the 2.0 dB that the specification allows, so the sections are
shortened (doc/design_review.rst, DR-9).

## Results

All figures come from one `.ci/run` of commit 36bb121 on 2026-12-23 (`signoff run signoff/hurpi.toml`),
on the schematic netlists with estimated wire loads. Nothing is drawn or extracted yet, so no figure is from a
layout. Corners are those of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high),
ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| TX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.54 | 1.66 | 1.63 | 1.59 |
| TX-to-RX isolation, 2.40 to 2.48 GHz (dB) | at least 30 | 56.2 | 50.7 | 56.6 | 55.5 |
| RX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.44 | 1.55 | 1.51 | 1.45 |
| Return loss in transmit mode (dB) | at most -10 | -18.3 | -16.7 | -17.0 | -14.7 |
| Return loss in receive mode (dB) | at most -10 | -18.6 | -15.2 | -15.0 | -14.6 |
| TX input P1dB (dBm) | at least 14 (stretch 17) | 22 or more | 22 or more | 22 or more | 22 or more |
| Largest device share of a stack's swing at 12 dBm (%) | stretch, at most 60 | 52.3 | 52.8 | 51.5 | 51.3 |
| Settling after a TX_EN edge (us) | at most 1 | 0.138 | 0.178 | 0.177 | 0.117 |
| Supply current, worse mode (uA) | at most 1, tt only | 0.548 | | | |
| Function through the pins, routed | 1 | 1 in 5 of 5 samples | 1 | no value | 1 |

P1dB is a lower bound at every corner. The sweep ends at 22 dBm, where the gain has not fallen by 0.02 dB,
because a step to 24 dBm stopped the simulator, and the gate oxide limits the input before that anyway
(doc/notes/p1db-above-sweep.md). The supply current is the
average over the third microsecond after entering transmit, while the TX islands are still charging. At
ss_cold the function transient did not finish within its limit (doc/notes/bench-transient-crawl.md), so that
row is open.

Figures printed beside the rows in the same run:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| break-before-make gap at the near shunts' gates (ns) | 109.6 (107.4 to 114.5 over 5 samples) | 144.7 | | 83.0 |
| worst routed path loss in the function bench (dB) | 1.67 | 1.74 | | 1.59 |
| RF line DC level in receive mode (mV) | -1.4 | -1.4 | | 39.8 |
| peak gate-to-channel voltage of a TX device at 17 dBm (V) | 1.61 | 1.64 | 1.26 | 2.11 |
| supply current in transmit, receive and isolate (uA) | 0.548, 0.0013, 0.0005 | | | |
| supply current while transmitting at 14 dBm (uA) | 12.0 | | | |

The peak of 2.11 V at ff_hot exceeds the 1.98 V gate-oxide limit because V_OFF rises to 1.42 V there. It is
listed in signoff/pending with the other open items.

## Use

On a fresh machine with the tools below, from the project's root:

| Command | Does |
|---|---|
| `make` | runs every bench at the typical corner and writes doc/results_tt.md |
| `make test` | what CI runs: the measurement tests and `signoff run signoff/hurpi.toml` at every corner |
| `make tables` | sweeps the per-width Ron and Coff tables into doc/shunt_tables.rst (not in CI) |

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. Only its last line SIGNOFF PASS is signed off. SIGNOFF OPEN means that what failed is all on signoff/pending |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) and the sky130_fd_sc_hd buffers that drive the logic pins |
| Python 3.11 with NumPy and pytest | the measurement package python/hurpi and its tests |

.ci/run installs what is missing and runs `make test`, then prints signoff/pending and its own duration.

## Pins and modes

| Pin | Kind | Function |
|---|---|---|
| ANT | RF | antenna, 50 ohm, AC-coupled |
| TX | RF | from the power amplifier, 50 ohm, AC-coupled |
| RX | RF | to the low-noise amplifier, 50 ohm, AC-coupled |
| TX_EN | 1.8 V CMOS input | 1 selects transmit, 0 selects receive |
| EN | 1.8 V CMOS input, static | 0 isolates both arms |
| VDD | supply | 1.8 V, 1.62 V to 1.98 V |
| VSS | ground | RF and supply ground |

| EN | TX_EN | Mode | TX shunts | RX shunts |
|---|---|---|---|---|
| 0 | any | isolate | on | on |
| 1 | 1 | transmit | off | on |
| 1 | 0 | receive | on | off |

The RF pins sit at 0 V DC. Switching is specified with the power amplifier off.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: hurpi (top), hurpi_core, hurpi_tx_shunt, hurpi_rx_shunt, hurpi_driver, hurpi_inductor, hurpi_core_wires, hurpi_wires |
| benches | ngspice decks of the specification's rows, and block decks under benches/blocks |
| python/hurpi | measurement code: Touchstone, loss, isolation, return loss, P1dB, settling, error budget |
| tests | tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the configuration, its locked limits and the pending list |
| doc | design review, shunt tables, results, notes on design failures |

## Open items

Everything not met or not built yet is listed in signoff/pending with its reason. The drawn core, the
Verilog-A model, the logic view and the datasheet are not built yet.

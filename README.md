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

Each arm is about 90 to 100 degrees long in total (89 degrees receive, 103 degrees transmit at tt from
`python3 -m hurpi.figures budget`) rather than two quarter waves. Two textbook quarter-wave sections with
inductors of Q = 10 lose more than the 2.0 dB that the specification allows, so the sections are shortened
(doc/design_review.rst, DR-9).

## Results

RESULTS

## Use

On a machine with the tools below, from the project's root:

| Command | Does |
|---|---|
| `make test` | what CI runs: the layout, its extraction, the measurement tests, and `signoff run` of signoff/hurpi.toml and signoff/hurpi_core.toml |
| `make` | runs the main testbenches at the typical corner and writes doc/results_tt.md |
| `make gds` | draws build/gds/hurpi_core.gds with tools/layout_core.py |
| `make core` | extracts the drawn core with Magic and writes build/extracted/hurpi_core_wells.spice |
| `make tables` | sweeps the shunt units per corner into doc/shunt_tables.rst (not in CI) |
| `make crossings` | runs each block's shortest testbench at the crossings of the ranges into doc/crossings.rst (not in CI) |
| `make picture` | draws doc/hurpi_core_layout.png with KLayout |

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 | every testbench |
| Magic and Netgen | DRC, extraction and LVS of the drawn core, run by signoff |
| KLayout | the kit's DRC deck, run by signoff, and the layout picture |
| sky130A under `$PDK_ROOT` | device models, the sky130_fd_sc_hd buffers that drive the logic pins, and the DRC and LVS set-up |
| Python 3.11 with venv | build/venv, made by the Makefile from requirements.txt (NumPy, pytest, gdstk) |

.ci/run installs what is missing, runs `make test`, then prints signoff/pending and its own duration.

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

The RF pins sit at 0 V DC. Switching is specified with the power amplifier off, and full power is allowed from
island_ready_us after an entry into transmit.

## Layout

hurpi_core holds the shunt units, their DC blocks and feed-forward MIMs, the bias resistors, C_ANT and
R_LINE in 1096 x 347 um. The four inductors stay off the core on pads of the RF nets (ANT, TXM, TXP, RXM,
RXP), and the driver is simulated from its schematic. The three TX units and the three RX units are identical
instances, and the two devices of each TX stack are mirror images. Magic extracts no p-well to deep n-well
junction, so the simulated core is the extraction without its well capacitors plus hurpi_wells, which holds
both well junctions of every unit on the kit's cards with rs = 0 (doc/notes/junction-series-resistance.md).

![hurpi_core](doc/hurpi_core_layout.png)

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: hurpi (top), hurpi_core, hurpi_tx_shunt, hurpi_rx_shunt, hurpi_wells, hurpi_driver, hurpi_inductor, hurpi_wires, and hurpi_core_wires (pre-layout wire estimate, read only by the budget) |
| benches | ngspice testbenches of the rows, block testbenches under benches/blocks, and their generators |
| python/hurpi | measurement code: Touchstone, loss, isolation, return loss, P1dB, settling, error budget |
| tools | the layout script, the extraction's netlist filter, the junction cards, the shunt tables, the crossings and the step study |
| tests | tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the configurations, the locked limits and the pending list |
| doc | design review, shunt tables, crossings, step study, layout picture, notes on design failures |

## Open items

Everything not met or not built yet is listed in signoff/pending with its reason: the Verilog-A model, the
logic view with its flow, the datasheet, their planted faults, the error budget's wiring and body-resistor
lines, and V_OFF at the fast cold crossing.

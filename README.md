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

All figures come from one `.ci/run` of commit 9dc9cf6 on 2026-12-25 in a fresh clone with an empty HOME, held to
two cores of this machine with `taskset -c 0,1`. It ran `signoff run` of signoff/hurpi.toml,
signoff/hurpi_core.toml, signoff/hurpi_driver.toml and signoff/hurpi_macro.toml and took 4498 s. The core is
extracted twice by Magic. signoff/hurpi.toml simulates the whole switch on the capacitance-only extractions of
the core, with each device's fingers merged into one instance, and of the drawn driver, with the top cell's
wiring from hurpi_wires, hurpi_wells for the well junctions and the lumped inductors.
signoff/hurpi_core.toml judges the drawn core on its resistance-and-capacitance extraction (every finger kept).
signoff/hurpi_driver.toml judges the drawn driver alone and signoff/hurpi_macro.toml the whole drawn macro.
Corners are those of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, res and cap high), ss_cold
(1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low).

The specification's rows, whole switch, capacitance-only extraction:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| TX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.587 | 1.678 | 1.632 | 1.600 |
| TX-to-RX isolation, 2.40 to 2.48 GHz (dB) | at least 30 | 56.3 | 50.8 | 56.6 | 54.3 |
| RX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.410 | 1.532 | 1.483 | 1.406 |
| Return loss in transmit mode (dB) | at most -10 | -17.1 | -20.1 | -20.4 | -14.5 |
| Return loss in receive mode (dB) | at most -10 | -22.4 | -17.3 | -17.2 | -16.8 |
| TX input P1dB (dBm) | at least 14 (stretch 17) | 22 or more | 22 or more | 22 or more | 22 or more |
| Largest device share of a stack's swing at 12 dBm (%) | stretch, at most 60 | 50.3 | 50.8 | 50.3 | 50.6 |
| Settling after a TX_EN edge (us) | at most 1 | 0.471 | 0.612 | 0.632 | 0.363 |
| Supply current, worse mode (uA) | at most 1, tt only | 0.331 | | | |
| Function through the pins, routed | 1 | 1 in 5 of 5 samples, 1 | 1 | 1 | 1 |
| Model against transistors, TX loss (dB) | at most 0.3 | 0.0005 | 0.0003 | 0.0004 | 0.0006 |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 (Icarus, no corner) | | | |
| Flow: routing violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 2.248, 1.274 (slow and fast libraries) | | | |

The same small-signal rows on the resistance-and-capacitance extraction (signoff/hurpi_core.toml). The whole
switch runs the sp_tx and sp_rx testbenches in the metal testbench, which still takes the driver's schematic,
and the core alone has ideal 50 ohm ports and ideal mode levels:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Whole switch: TX loss, isolation, RX loss (dB) | 2.0, 30, 2.0 | 1.709, 48.1, 1.481 | 1.805, 44.6, 1.595 | 1.761, 48.3, 1.550 | 1.712, 46.9, 1.481 |
| Whole switch: return loss, TX and RX mode (dB) | -10, -10 | -17.4, -21.5 | -20.4, -16.6 | -20.6, -16.6 | -14.7, -16.4 |
| Core alone: TX loss, isolation, RX loss (dB) | 2.0, 30, 2.0 | 1.709, 48.1, 1.481 | 1.804, 44.6, 1.595 | 1.761, 48.3, 1.550 | 1.714, 46.9, 1.481 |
| Core alone: return loss, TX and RX mode (dB) | -10, -10 | -17.4, -21.5 | -20.4, -16.6 | -20.6, -16.6 | -14.7, -16.4 |
| Core alone, 0.5 nH to the antenna's ground: TX loss, isolation, RX loss (dB) | 2.0, 30, 2.0 | 1.739, 48.0, 1.475 | 1.792, 44.5, 1.564 | 1.748, 48.2, 1.514 | 1.786, 46.9, 1.514 |
| Core alone, 0.5 nH: return loss, TX and RX mode (dB) | -10, -10 | -15.1, -18.5 | -18.1, -18.7 | -18.2, -19.1 | -12.8, -14.4 |
| Metal line of the TX loss (dB) | stretch, at most 0.10 | 0.169 | 0.193 | 0.190 | 0.145 |
| Drawn TX and RX unit on resistance (ohm) | stretch, at most 4.0 | 3.90, 3.88 | 4.77, 4.84 | 3.86, 3.84 | 4.15, 4.18 |
| Schematic TX and RX unit on resistance, channel only (ohm) | stretch, at most 4.0 | 2.40, 2.37 | 3.21, 3.32 | 2.32, 2.32 | 2.68, 2.67 |

The layout configuration also passed DRC (KLayout and Magic), LVS and extraction of the core and of each shunt
unit drawn alone, and both planted layout faults failed as they must: the feed-forward plate on the wrong gate
row failed LVS, and the RX source return drawn as a 0.6 um metal-2 tie (rx_source_tie) failed the core's
isolation row. The largest DC resistance from each pin to a shunt or capacitor terminal, read from the
resistance extraction with the resistors on each transistor terminal left out, is 0.049 ohm (ANT), 0.072 ohm
(TXM), 0.034 ohm (TXP), 0.137 ohm (RXM), 0.156 ohm (RXP) and 0.554 ohm (VSS, to C_TXM's bottom plate), against
the metal budget's 0.1 ohm (stretch rows).

The project's own rows of the switch configuration, capacitance-only extraction:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| V_OFF at the transmit operating point (V) | 0.9 to 1.1 | 1.015 (1.016 to 1.017 over 5 samples) | 0.902 | 0.934 | 1.096 |
| island_ready_us after an entry into transmit (us) | at most 10 | 0.57 | 0.73 | 1.39 | 0.41 |
| Peak gate-to-channel of a TX device at 14 dBm (V) | at most 1.98 | 1.452 | 1.322 | 1.358 | 1.555 |
| Peak drain-to-source of a TX device at 14 dBm (V) | at most 1.98 | 0.843 | 0.837 | 0.816 | 0.896 |
| Peak gate-to-channel at 17 dBm (V) | stretch, at most 1.98 | 1.641 | 1.501 | 1.541 | 1.755 |
| Peak drain-to-source at 17 dBm (V) | stretch, at most 1.98 | 1.193 | 1.165 | 1.153 | 1.263 |
| 14 dBm at island_ready_us after receive: gate, drain (V), loss (dB) | 1.98, 1.98, 2.0 | | | 1.356, 0.848, 1.684 | 1.577, 0.924, 1.627 |
| TX_EN glitches at 14 dBm: gate, drain (V) | at most 1.98 | | | | 1.583, 1.228 |
| EN drop at 14 dBm: gate, drain (V) | at most 1.98 | | | | 1.823, 1.230 |
| Break-before-make gap at the near shunts' gates (ns) | at least 20 | 271 to 281 over 5 samples | | | |
| TX unit off capacitance (fF) | 130 to 185 | 152.8 | 174.3 | 170.1 | 133.8 |
| RX unit off capacitance (fF) | 100 to 145 | 123.4 | 139.3 | 131.6 | 113.5 |
| TX unit off parallel resistance (kohm) | at least 4.5 | 6.37 | 5.69 | 5.76 | 6.85 |
| RX unit off parallel resistance (kohm) | at least 9 | 12.90 | 9.85 | 10.63 | 16.66 |
| Package case, whole switch: TX loss, isolation, RX loss (dB) | 2.0, 30, 2.0 | 1.622, 56.2, 1.406 | 1.674, 50.7, 1.502 | 1.626, 56.5, 1.448 | 1.676, 54.3, 1.442 |
| Package case: return loss, TX and RX mode (dB) | -10, -10 | -14.7, -18.7 | -17.4, -19.7 | -17.5, -20.1 | -12.6, -14.6 |
| RF current density at 17 dBm, worst path over its limit | at most 1.0 | 0.386 | 0.380 | 0.384 | 0.385 |
| Model against transistors, RX loss and isolation (dB) | at most 0.1 each | 0.007, 0.002 | 0.002, 0.003 | 0.005, 0.003 | 0.009, 0.002 |
| Model TX and RX unit Ron (ohm) | at most 4.0 | 2.40, 2.37 | 3.24, 3.32 | 2.35, 2.32 | 2.65, 2.67 |
| Model TX and RX unit off resistance (kohm) | at least 4.5, 9 | 6.16, 12.93 | 5.53, 9.87 | 5.59, 10.66 | 6.60, 16.69 |
| Error budget against the sp testbenches, core runs and fitted Pi network (dB) | at most 0.1 each | 0.004, 0.004 | 0.002, 0.002 | 0.003, 0.003 | 0.004, 0.004 |

The driver alone (signoff/hurpi_driver.toml, capacitance-only extraction, the core's gates and islands as
lumped loads) and the whole macro (signoff/hurpi_macro.toml, resistance-and-capacitance extraction, lumped
inductors, ideal 50 ohm ports, Magic's linear well capacitors):

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Driver: V_OFF at BTX in transmit (V) | 0.9 to 1.1 | 1.015 | 0.902 | 0.934 | 1.096 |
| Driver: V_OFF, mean less and plus three sigma of 30 mismatch samples (V) | 0.9 to 1.1 | | 0.897, 0.908 (missed) | | 1.092, 1.101 (missed) |
| Driver: break-before-make gap at GTX and GRX (ns) | at least 20 | 272.4 | 360.2 | 373.9 | 204.9 |
| Driver: outputs in the wrong state | 0 | 0 | 0 | 0 | 0 |
| Macro: TX loss, isolation (dB) | 2.0, 30 | 1.654, 48.0 | 1.731, 44.5 | 1.693, 48.2 | 1.677, 46.9 |

The driver and the macro passed DRC (KLayout and Magic), LVS and extraction, and the macro's LEF check. The
planted swap of the gate and island lines at the core's pins (gate_island_swap) failed the macro's LVS as it
must. `make antenna` reported no violation on the macro, and `make wires` and `make pins` reproduced the
committed wire loads and pin table.

The worst RF path at every corner is the near RX units' metal-1 drain strips in transmit mode: 0.54 mA RMS
against 1.40 mA at 17 dBm, and 0.55 of the limit at 20 dBm (0.54 to 0.55 over the corners). doc/current_tables.rst
holds every net. The model and the budget fit and split the capacitance-only extraction, so their rows leave
the metal out. The metal line of the error budget comes from the metal testbench of the layout configuration.

The supply current is within its row but above 0.1 uA: the TX gate-level divider draws 0.11 uA in every mode
(doc/notes/en-drop-gate-oxide.md), and in transmit the V_OFF hold string and its followers a further 0.22 uA.
The three planted faults of the switch were caught. The crossings of the ranges outside CI are in
doc/crossings.rst, from an earlier drawing of the core.

signoff/hurpi.toml, signoff/hurpi_core.toml and signoff/hurpi_macro.toml ended SIGNOFF PASS, and
signoff/hurpi_driver.toml SIGNOFF OPEN with only its V_OFF mismatch row open, which signoff/pending lists.

## Use

On a machine with the tools below, from the project's root:

| Command | Does |
|---|---|
| `make test` | what CI runs: the layouts, their extractions, the unit layouts, the macro's antenna check, wire loads and pin table, the Verilog-A model, the measurement tests, and `signoff run` of every configuration under signoff |
| `make` | runs the main testbenches at the typical corner and writes doc/results_tt.md |
| `make gds` | draws build/gds/hurpi_core.gds with tools/layout_core.py |
| `make driver` | draws build/gds/hurpi_driver.gds with tools/layout_driver.py and tools/layout_strings.py |
| `make macro` | draws the top cell into build/gds/hurpi.gds with tools/layout_macro.py, and has Magic write its LEF abstract build/lef/hurpi.lef |
| `make antenna` | runs Magic's antenna check on build/gds/hurpi.gds (core and driver) with tools/antenna.py in build/antenna, failing on any violation |
| `make wires` | extracts the macro and the driver and writes the top cell's wire loads into cells/hurpi_wires.spice with tools/macro_wires.py, failing if the committed file differs |
| `make pins` | writes the datasheet's pin table doc/macro_pins.rst from the LEF with tools/macro_pins.py, failing if the committed file differs |
| `make core` | extracts the drawn core with Magic and writes build/extracted/hurpi_core_wells.spice (capacitance only, fingers merged) and build/extracted/hurpi_core_rc.spice (resistance and capacitance) |
| `make units` | draws each shunt unit alone into build/gds/hurpi_tx_shunt.gds and build/gds/hurpi_rx_shunt.gds with tools/layout_units.py, and renames the schematic units for the unit_ron testbench |
| `make tables` | sweeps the shunt units per corner into doc/shunt_tables.rst (not in CI) |
| `make crossings` | runs each block's shortest testbench at the crossings of the ranges into doc/crossings.rst (not in CI) |
| `make picture` | draws doc/hurpi_core_layout.png and doc/hurpi_layout.png with KLayout |
| `make osdi` | compiles models/hurpi_shunt.va with OpenVAF into build/osdi/hurpi_shunt.osdi |
| `make logic` | runs the logic view's Icarus testbench and reset test |
| `make flow` | runs the stock OpenROAD flow on the logic view into build/flow |
| `make permit` | runs the driver's permits and the driver with a pin back within a permit's fall, into build/permit (not in CI) |
| `make budget` | runs the budget testbench on the schematic core, for the body-resistor comparison of doc/error_budget.rst (not in CI) |
| `make plots` | runs the testbenches behind the datasheet's plots and draws them into doc/ (not in CI) |
| `make ratings` | runs p1db at every corner for the absolute maximum ratings in doc/ratings.rst (not in CI) |
| `make datasheet COMMIT=...` | writes doc/datasheet_tables.rst from the last `signoff run` under build/signoff |

The project needs these tools:

| Tool | Use |
|---|---|
| `signoff` | the sign-off command. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending |
| ngspice 45 | every testbench |
| Magic and Netgen | DRC, extraction and LVS of the drawn blocks, run by signoff, the macro's LEF abstract and the wire loads' extractions |
| KLayout | the kit's DRC deck, run by signoff, and the layout picture |
| sky130A under `$PDK_ROOT` | device models, the sky130_fd_sc_hd buffers that drive the logic pins, and the DRC and LVS set-up |
| OpenVAF | compiles the Verilog-A shunt element for ngspice |
| Icarus Verilog 13 | the logic view's testbench and reset test |
| Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` | the stock sky130hd flow of the logic view |
| Python 3.11 with venv | build/venv, made by the Makefile from requirements.txt (NumPy, pytest, gdstk, matplotlib, pillow) |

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
| VSS | ground | RF and supply ground, drawn in five pieces that must each reach the ground plane (datasheet, Grounding) |

| EN | TX_EN | Mode | TX shunts | RX shunts |
|---|---|---|---|---|
| 0 | any | isolate | on | on |
| 1 | 1 | transmit | off | on |
| 1 | 0 | receive | on | off |

The RF pins sit at 0 V DC. Switching is specified with the power amplifier off, and full power is allowed from
island_ready_us after an entry into transmit.

## Layout

The macro's top cell, hurpi, places the drawn core hurpi_core above the drawn mode driver hurpi_driver in
1185.6 x 356.2 um (0.422 mm2). The four inductors stay off the macro on the metal-5 plates of the RF nets (ANT,
TXM, TXP, RXM, RXP). The driver's GTX, BTX and GRX enter the core on its bias lines, extended below its rails,
and its VSS joins the antenna's piece through the substrate ring. Magic writes the LEF abstract from the GDS
(`make macro`). Each pin is the whole plate or pad of its net, and the obstructions are the drawn metal, so every
pin can be reached on its own layer from outside the macro; doc/macro_pins.rst lists the pins and says so for
each shape. signoff runs no antenna rules, so `make antenna` runs Magic's antenna check on the whole macro.
The top cell is not a cell of signoff/hurpi.toml, which
lists leaf blocks, so the testbenches of the whole switch take the top cell's own wiring as the capacitors of
cells/hurpi_wires.spice, which tools/macro_wires.py writes from the extractions of the macro, the core and the
driver (17.4, 29.5 and 38.4 fF from GTX, BTX and GRX to ground, 23.1 fF between BTX and GRX).
signoff/hurpi_macro.toml judges the macro itself on its resistance extraction, where the well junctions are
Magic's linear capacitors rather than hurpi_wells.

hurpi_driver (802 x 82 um) is a logic block of single-finger gates and the six permits, each permit's resistor
and MIM in a tile above its gates and an antenna diode on its ramp (doc/notes/driver-antenna-ratio.md), joined
across a gap of metal-2 columns to a strings block. The strings block draws the gate-level divider as
interleaved res_high_po segments of 160 um and the hold string in 200 um segments, with the V_OFF string's
diode and follower pairs side by side in common orientation (doc/notes/driver-resistor-arrays.md).
signoff/hurpi_driver.toml judges the driver alone on its capacitance-only extraction, and the whole switch's
testbenches simulate that extraction.

hurpi_core holds the shunt units, their DC blocks and feed-forward MIMs, the bias resistors, C_ANT, C_TXM,
C_RXM and R_LINE in 1186 x 263 um. The three TX units and the three RX units are
identical instances, and the two devices of each TX stack are mirror images. Each TX device has 100 fingers of
6.8 um and each RX device 50 of 6.4 um, so a strip's metal-1 strap stays near 1.2 ohm
(doc/notes/finger-straps.md).

Every shunt returns its current on the top metals into a VSS band under it. VSS is drawn in five pieces, each
labelled on metal 5 beside the shunts that return through it, and the level above must join them (signoff's
`joined = ["vss"]`). Only the antenna's piece touches the metal-2 bias rail and the substrate ring, so the core
has one substrate tie (doc/notes/core-rf-return.md). The datasheet's Grounding section says how the pieces and
the ports' references must be connected. tools/layout_core.py also writes build/gds/hurpi_core_paths.json, the
layer, width or cut count and carried currents of every RF path, which the current testbench reads.

Magic extracts no p-well to deep n-well junction, so each simulated netlist is the extraction without its well
capacitors plus hurpi_wells, which holds both well junctions of every unit on the kit's cards with rs = 0
(doc/notes/junction-series-resistance.md). The capacitance-only netlist merges the fingers that share every
terminal net, length and model into one instance of nf fingers, so the transients see 12 shunt devices. A
merged instance carries the kit's body resistors (rbodymod = 1) once instead of once a finger, as the schematic
unit does, which adds about 0.05 dB to each loss (doc/notes/finger-straps.md). The resistance-and-capacitance
netlist keeps every finger. tools/layout_units.py draws each shunt unit alone, with one substrate tap and its
two VSS pieces (the RF band and the bias rail) labelled, for DRC, LVS and its on resistance at 2.45 GHz.

![hurpi](doc/hurpi_layout.png)

![hurpi_core](doc/hurpi_core_layout.png)

## Model, logic view and error budget

The Verilog-A model (models/hurpi_shunt.va) is one shunt element with an on state (Ron and Con), an off state
(Coff and Rp) and a smooth onset of conduction past a knee voltage of the off element's swing.
cells/hurpi_model.spice places one element for each shunt unit, beside the same MIMs, R_LINE, inductors and
driver as the transistor switch. The model testbench fits every element to runs of the capacitance-only extraction of the
core at each corner and compares the model's sp testbenches with the transistors'. Its elements therefore hold
no metal resistance. The datasheet lists the parameters and the accuracy.

The logic view (rtl/hurpi_mode.sv) is the driver's decode: the two isolate requests, the cross-coupled release,
the island sequence and the strong phases of the gate divider and the V_OFF string. The driver's permits and
timers are RC delays, so they enter as input pins, and the logic holds no clock and no loop. A self-checking
Icarus testbench wraps it in models of the permits and gate networks, a reset test starts from unknown inputs,
and a test compares each gate of the RTL with the driver's netlist. The stock OpenROAD flow on sky130hd routes
it and times it against a virtual clock at the slow and fast libraries with a 5% derate.

The error budget (doc/error_budget.rst) splits the loss and isolation of the capacitance-only extraction among
inductor Q, Ron, the bias networks, Coff with the kit's body resistors and the extracted wiring, each line from
a run of the core with that mechanism made ideal, and checks the result against the sp testbenches. Its metal
line comes from the metal testbench of the layout configuration, which runs the core on its resistance
extraction as drawn, with the resistors on the fingers' terminals shorted, and with every parasitic resistor
shorted.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: hurpi (the macro's top cell, driver and core), hurpi_switch (the whole switch with the inductors, for the testbenches), hurpi_core, hurpi_tx_shunt, hurpi_rx_shunt, hurpi_wells, hurpi_driver, hurpi_inductor, hurpi_wires (generated), and hurpi_model (the switch with the Verilog-A element in place of each shunt unit) |
| models | the Verilog-A shunt element |
| rtl | the logic view of the driver's decode |
| flow | the OpenROAD flow's configuration, constraints and slack report for the logic view |
| benches | ngspice testbenches of the rows, block testbenches under benches/blocks, the logic testbench under benches/logic, and their generators |
| python/hurpi | measurement code: Touchstone, loss, isolation, return loss, P1dB, settling, error budget, RF current density, DC resistance of an extracted net, the ngspice runner of the command testbenches, and the tables and tree line of the generated pages |
| tools | the layout scripts of the core, of each unit alone, of the driver and of the macro, with their device primitives, the antenna check, the wire-load and pin-table generators, the extraction's netlist filter, the junction cards, the command testbenches (model, budget, current, metal, resistance, logic, flow), the shunt tables, the crossings, the step study, the plots and the generated pages |
| tests | tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the configurations, the locked limits and the pending list |
| doc | datasheet with its tables, plots and ratings, error budget, design review, shunt tables, crossings, step study, layout picture, notes on design failures |

## Open items

signoff/pending lists what stays open with its reason. V_OFF holds its 0.9 to 1.1 V window at the sign-off
corners but spans 0.897 V to 1.137 V over the whole supply and temperature range, and three recorded attempts
within the design did not close it (doc/notes/voff-window-attempts.md). For the same cause V_OFF's mean and
three standard deviations of mismatch leave the window at ss_hot (driver_tx_island_bias_mismatch).

These aims of the drawing are not gates and are missed at ss_hot on the resistance extraction: TX loss 1.80 dB
against 1.7, isolation 44.6 dB against 45, and the drawn units' on resistance 4.77 and 4.84 ohm against the
loss budget's 4.0. Most of what the metal costs sits in the resistance at the fingers' terminals, which the
finger length does not move (doc/notes/finger-terminal-resistance.md). The VSS return to C_TXM's bottom plate
reads 0.554 ohm against 0.1, about 0.3% of that capacitor's reactance, and the RXM and RXP plates 0.137 and
0.156 ohm to the farthest finger. The antenna pad with its protection (design review DR-39) and a supply ramp
case (DR-40) are not built yet.

The supply current misses the drawing's aim of 0.1 uA in every mode: the gate-level divider draws 0.11 uA
always, and the V_OFF hold string and its followers a further 0.22 uA in transmit. The macro's own row runs
with Magic's linear well capacitors, which read about 0.05 dB less TX loss than hurpi_wells on the same drawing
(design review DR-55). The metal testbench of signoff/hurpi_core.toml still runs the whole switch with the
driver's schematic, while every testbench of signoff/hurpi.toml runs the drawn driver's extraction. The
crossings of the ranges (doc/crossings.rst) come from an earlier drawing of the core with the schematic driver.

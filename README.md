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

All figures come from one `.ci/run` of commit 3c2f11f on 2026-12-24 in a fresh clone with an empty HOME
(`signoff run signoff/hurpi.toml` and `signoff run signoff/hurpi_core.toml`). Every testbench of the switch
simulates the extracted core (Magic, capacitance only, with hurpi_wells for the well junctions), the
schematic driver and the lumped inductor models. The shunt-unit rows (off capacitance and resistance) are
block runs of the schematic units. Corners are those of the specification: tt (1.8 V, 27 C), ss_hot (1.62 V,
85 C, res and cap high), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V, 85 C, res and cap low).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| TX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.545 | 1.616 | 1.574 | 1.572 |
| TX-to-RX isolation, 2.40 to 2.48 GHz (dB) | at least 30 | 56.4 | 50.9 | 56.8 | 54.6 |
| RX insertion loss at 2.45 GHz (dB) | at most 2.0 | 1.361 | 1.468 | 1.425 | 1.368 |
| Return loss in transmit mode (dB) | at most -10 | -16.6 | -19.4 | -19.7 | -14.2 |
| Return loss in receive mode (dB) | at most -10 | -21.9 | -16.9 | -16.9 | -16.5 |
| TX input P1dB (dBm) | at least 14 (stretch 17) | 22 or more | 22 or more | 22 or more | 22 or more |
| Largest device share of a stack's swing at 12 dBm (%) | stretch, at most 60 | 50.2 | 50.4 | 50.2 | 50.2 |
| Settling after a TX_EN edge (us) | at most 1 | 0.396 | 0.518 | 0.530 | 0.308 |
| Supply current, worse mode (uA) | at most 1, tt only | 0.333 | | | |
| Function through the pins, routed | 1 | 1 in 5 of 5 samples, 1 | 1 | 1 | 1 |
| Model against transistors, TX loss (dB) | at most 0.3 | 0.0004 | 0.0003 | 0.0004 | 0.0005 |
| Logic testbench failures, unknown outputs after reset | 0, 0 | 0, 0 (Icarus, no corner) | | | |
| Flow: routing violations, setup and hold slack (ns) | 0, at least 0, at least 0 | 0, 2.248, 1.274 (slow and fast libraries) | | | |

P1dB is a lower bound at every corner. The sweep ends at 22 dBm, where the gain has fallen by less than
0.01 dB (doc/notes/p1db-above-sweep.md). The project's own rows of the same run:

| Row | Limit | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|---|
| V_OFF at the transmit operating point (V) | 0.9 to 1.1 | 1.015 (1.015 to 1.018 over 5 samples) | 0.902 | 0.934 | 1.095 |
| island_ready_us after an entry into transmit (us) | at most 10 | 0.46 | 0.63 | 1.55 | 0.37 |
| Peak gate-to-channel of a TX device at 14 dBm (V) | at most 1.98 | 1.447 | 1.321 | 1.358 | 1.550 |
| Peak drain-to-source of a TX device at 14 dBm (V) | at most 1.98 | 0.845 | 0.827 | 0.815 | 0.885 |
| Peak gate-to-channel at 17 dBm (V) | stretch, at most 1.98 | 1.635 | 1.504 | 1.539 | 1.747 |
| Peak drain-to-source at 17 dBm (V) | stretch, at most 1.98 | 1.201 | 1.163 | 1.155 | 1.255 |
| 14 dBm at island_ready_us after receive: gate, drain (V), loss (dB) | 1.98, 1.98, 2.0 | | | 1.359, 0.860, 1.625 | 1.571, 0.916, 1.599 |
| TX_EN glitches at 14 dBm: gate, drain (V) | at most 1.98 | | | | 1.577, 1.230 |
| EN drop at 14 dBm: gate, drain (V) | at most 1.98 | | | | 1.875, 1.228 |
| Break-before-make gap at the near shunts' gates (ns) | at least 20 | 229 to 234 over 5 samples | | | |
| TX unit off capacitance (fF) | 130 to 185 | 151.3 | 172.5 | 168.3 | 132.7 |
| RX unit off capacitance (fF) | 100 to 145 | 126.4 | 142.4 | 135.1 | 115.6 |
| TX unit off parallel resistance (kohm) | at least 4.5 | 6.37 | 5.69 | 5.76 | 6.86 |
| RX unit off parallel resistance (kohm) | at least 9 | 12.23 | 9.30 | 10.06 | 15.83 |
| Drawn core alone, TX loss with ideal ports (dB) | at most 2.0 | 1.546 | 1.614 | 1.573 | 1.574 |
| Model against transistors, RX loss and isolation (dB) | at most 0.1 each | 0.007, 0.0006 | 0.003, 0.0008 | 0.005, 0.0006 | 0.010, 0.0008 |
| Model TX and RX unit Ron (ohm) | at most 4.0 | 2.37, 2.35 | 3.20, 3.28 | 2.31, 2.29 | 2.62, 2.62 |
| Model TX and RX unit off resistance (kohm) | at least 4.5, 9 | 10.2, 57.7 | 11.5, 51.9 | 10.9, 53.6 | 9.3, 62.0 |
| Error budget against the sp testbenches, core runs and fitted Pi network (dB) | at most 0.1 each | 0.004, 0.004 | 0.002, 0.002 | 0.003, 0.003 | 0.004, 0.004 |

Figures printed beside the rows in the same run:

| Figure | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| break-before-make gap (ns) | 231.9 | 305.5 | 316.9 | 177.7 |
| worst routed path loss in the function testbench (dB) | 1.57 | 1.73 | 1.65 | 1.62 |
| RF line DC level in receive mode (mV) | -1.5 | -1.4 | -1.4 | -1.6 |
| d1 island 1.2 us after an entry into transmit (V), its slope (V/us) | 0.992, 0.015 | 0.859, 0.012 | 0.874, 0.015 | 1.082, 0.018 |
| supply current in transmit, receive and isolate (uA) | 0.333, 0.114, 0.114 | | | |
| supply current at 14 dBm from the transmit operating point (uA) | 0.348 | | | |
| charge drawn by one entry into transmit (nC) | 0.41 | | | |

The supply current is within its row but above 0.1 uA, because the TX gate-level divider draws 0.11 uA in
every mode (doc/notes/en-drop-gate-oxide.md). The layout configuration passed DRC (KLayout and Magic), LVS
and extraction, and its planted layout fault failed LVS as it must. The three planted faults of the switch were
caught: the TX drive taken from the RX arm by tx_insertion_loss (15.3 dB at ff_hot), TX DC blocks of the wrong size in
the unit and its drawing by the model's TX unit Ron (6.4 to 8.1 ohm), and an early island ground in the logic view
by logic_bench (12544 failures). The crossings of the ranges outside CI
are in doc/crossings.rst.

Both configurations ended SIGNOFF PASS. CI took 650 s on 8 cores. A `.ci/run` of commit db60d94, which differs
from 3c2f11f in the datasheet's table generator, one row's description and documents, held to two cores of this
machine with `taskset -c 0,1`, took 1304 s and also ended SIGNOFF PASS for both, within the 120-minute limit.
`.ci/run`s of d76e14f (the model testbench's transient deck shared between its two runs) and 09b5dea (the
budget testbench's netlists made once) took 510 s and 492 s on 8 cores, ended SIGNOFF PASS for both and gave
every row the same value as the run of 3c2f11f. Most of the simulator time is the four settle runs, of about 5 minutes each with eight runs at once.

## Use

On a machine with the tools below, from the project's root:

| Command | Does |
|---|---|
| `make test` | what CI runs: the layout, its extractions, the unit layouts, the Verilog-A model, the measurement tests, and `signoff run` of signoff/hurpi.toml and signoff/hurpi_core.toml |
| `make` | runs the main testbenches at the typical corner and writes doc/results_tt.md |
| `make gds` | draws build/gds/hurpi_core.gds with tools/layout_core.py |
| `make core` | extracts the drawn core with Magic and writes build/extracted/hurpi_core_wells.spice (capacitance only, fingers merged) and build/extracted/hurpi_core_rc.spice (resistance and capacitance) |
| `make units` | draws each shunt unit alone into build/gds/hurpi_tx_shunt.gds and build/gds/hurpi_rx_shunt.gds with tools/layout_units.py, and renames the schematic units for the unit_ron testbench |
| `make tables` | sweeps the shunt units per corner into doc/shunt_tables.rst (not in CI) |
| `make crossings` | runs each block's shortest testbench at the crossings of the ranges into doc/crossings.rst (not in CI) |
| `make picture` | draws doc/hurpi_core_layout.png with KLayout |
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
| Magic and Netgen | DRC, extraction and LVS of the drawn core, run by signoff |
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

The core is extracted twice. The whole switch's testbenches simulate the capacitance-only extraction, because
a transient on the resistance extraction runs about ten times slower. In that netlist the fingers that share
every terminal net, length and model are merged into one instance of nf fingers. A merged instance carries the
kit's body resistors (rbodymod = 1, 50 ohm each) once instead of once a finger, as the schematic unit does.
On the layout of commit f8229da at tt, merging raised the TX loss of sp_tx from 1.545 to 1.591 dB and the RX
loss of sp_rx from 1.361 to 1.412 dB, and moved isolation by 0.05 dB. With rbodymod = 0 in both, the two
netlists gave the same figures. The layout configuration judges the core's small-signal rows on the
resistance-and-capacitance extraction, less the same well capacitors, and draws each shunt unit alone
(tools/layout_units.py) with one substrate tap on VSS for DRC, LVS and its on resistance at 2.45 GHz. A unit's
VSS label sits where its own return meets its VSS rail, so its on resistance holds none of the rail.

![hurpi_core](doc/hurpi_core_layout.png)

## Model, logic view and error budget

The Verilog-A model (models/hurpi_shunt.va) is one shunt element with an on state (Ron and Con), an off state
(Coff and Rp) and a smooth onset of conduction past a knee voltage of the off element's swing.
cells/hurpi_model.spice places one element for each shunt unit, beside the same MIMs, R_LINE, inductors and
driver as the transistor switch. The model testbench fits every element to runs of the extracted core at each
corner and compares the model's sp testbenches with the transistors'. The datasheet lists the parameters and
the accuracy.

The logic view (rtl/hurpi_mode.sv) is the driver's decode: the two isolate requests, the cross-coupled release,
the island sequence and the strong phases of the gate divider and the V_OFF string. The driver's permits and
timers are RC delays, so they enter as input pins, and the logic holds no clock and no loop. A self-checking
Icarus testbench wraps it in models of the permits and gate networks, a reset test starts from unknown inputs,
and a test compares each gate of the RTL with the driver's netlist. The stock OpenROAD flow on sky130hd routes
it and times it against a virtual clock at the slow and fast libraries with a 5% derate.

The error budget (doc/error_budget.rst) splits the loss and isolation of the extracted core among inductor Q,
Ron, the bias networks, Coff with the kit's body resistors and the extracted wiring, each line from a run of the
core with that mechanism made ideal, and checks the result against the sp testbenches.

## Files

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit a block: hurpi (top), hurpi_core, hurpi_tx_shunt, hurpi_rx_shunt, hurpi_wells, hurpi_driver, hurpi_inductor, hurpi_wires, and hurpi_model (the switch with the Verilog-A element in place of each shunt unit) |
| models | the Verilog-A shunt element |
| rtl | the logic view of the driver's decode |
| flow | the OpenROAD flow's configuration, constraints and slack report for the logic view |
| benches | ngspice testbenches of the rows, block testbenches under benches/blocks, the logic testbench under benches/logic, and their generators |
| python/hurpi | measurement code: Touchstone, loss, isolation, return loss, P1dB, settling, error budget, and the tables and tree line of the generated pages |
| tools | the layout script, the extraction's netlist filter, the junction cards, the command testbenches (model, budget, logic, flow), the shunt tables, the crossings, the step study, the plots and the generated pages |
| tests | tests of the measurement code, their inputs in tests/cases, planted faults in tests/faults |
| signoff | the configurations, the locked limits and the pending list |
| doc | datasheet with its tables, plots and ratings, error budget, design review, shunt tables, crossings, step study, layout picture, notes on design failures |

## Open items

signoff/pending lists what stays open with its reason. V_OFF holds its 0.9 to 1.1 V window at the sign-off
corners but spans 0.897 V to 1.137 V over the whole supply and temperature range, and three recorded attempts
within the design did not close it (doc/notes/voff-window-attempts.md).

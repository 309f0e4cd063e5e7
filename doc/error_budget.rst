Error budget
============

The budget takes the switch's insertion loss and isolation apart by mechanism, on the drawn core's
capacitance-only extraction, with each device's fingers merged. The budget testbench (tools/budget_runs.py, run by signoff at every corner) simulates the core
alone with its five RF nodes (ANT, TXP, RXP, TXM, RXM) as 50 ohm ports, in transmit and in receive mode, with
the gate and island levels taken from the driver's operating point. Each run gives the core's 5-port
admittance, and the four inductor models close the network around it. Every line of the budget is the
figure of that network less the figure with one mechanism made ideal, and each such mechanism comes from a
run of its own.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Line
     - Run that removes it
   * - inductor Q
     - the inductor models with their series resistance set to zero (no new core run)
   * - Ron of the on shunts
     - the on arm's shunt channels replaced by 1 mohm
   * - bias networks
     - a 1 mH choke in series with every res_high_po of the core at its RF end, which opens the gate, body,
       island, well and R_LINE resistors at 2.45 GHz and leaves the operating point unchanged. Only the
       conductance that each node loses is taken, because the choke also moves the resistor's end
       capacitance off the node
   * - Coff with the body resistors
     - the off nodes' conductance that the choked run leaves, removed from the full run's admittance
   * - of which the kit's body resistors
     - the nfet_01v8 cards with rbodymod = 0, from a copy of the kit's model file in the run folder
   * - extracted wiring removed
     - the extraction's capacitors taken out

The lines are taken one at a time, so they need not add up to the total. The rest, the total less the
dissipative lines, is mismatch loss and what the lines share. The extraction holds capacitance only, so the
wiring adds no loss of its own there. Its line is the change of loss when the wiring capacitance is taken out,
and it is negative because the node MIMs were sized with that capacitance in place
(doc/notes/core-wiring-detune.md). The kit's cap_mim_m3_1 is a pure capacitor in ngspice, so no line holds
MIM series resistance.

Two checks close the budget, each against the sp_tx and sp_rx testbenches on transistors, run in the same
bench: the network of the core runs (row budget_agreement), and a Pi network of lumped elements fitted to the
same runs at 2.45 GHz and solved by its ABCD equations (row budget_pi_agreement), each within 0.1 dB in TX
loss, RX loss and isolation. The fitted network splits each shunt node into a fixed capacitance, read from a
run with that arm's shunt devices removed, and one shunt of Ron with a series capacitance (the DC blocks and
the on devices), Coff with a series resistance and the bias networks' parallel resistance. Its elements and
its loss lines by the ABCD equations are listed beside the lines of the runs. The testbench fails when a
run's operating point falls back to a transient one, when the driver's levels are not those of the mode,
or when a unit's devices are not all found.

The metal line comes from the resistance-and-capacitance extraction, which the layout configuration
(signoff/hurpi_core.toml) judges. Its metal testbench (tools/metal_bench.py) runs the core alone with ideal
ports and mode levels as extracted, with every resistor that ends on a transistor terminal shorted (Magic's
reduced network holds there each finger's contacts and diffusion), and with every parasitic resistor shorted.
Each line is the drop from the first run to one of the others, so for isolation it is the isolation that the
metal takes away (a negative line).

.. include:: error_budget_tables.rst

The kit gives every nfet_01v8 instance its own body resistors (rbodymod = 1, 50 ohm each). The extraction
writes one instance a finger, and the capacitance-only netlist that the budget runs merges a device's fingers
into one instance again, as the schematic unit is, so both carry the body resistors once a device. The last
table compares the line on the two netlists (`make budget` runs the schematic). The schematic core also lacks the wiring that the node
MIMs were sized with, so its totals are not comparable, only its body-resistor line.

Against the plan's budget at ss_hot (architecture, Network and loss budget), which set 1.56 dB for the
inductors, the idle arm and Ron, 0.09 dB for the bias networks and 0.10 dB for Coff with the body
resistors, the tables give the inductor Q and Ron lines, the bias networks and Coff with the body resistors
of the extracted core. The plan also set 0.10 dB
for MIM series resistance and extracted wiring, and the metal line reads 0.14 to 0.19 dB over the corners
(0.19 dB at ss_hot), which the stretch row tx_metal_line of signoff/hurpi_core.toml prints as unmet.

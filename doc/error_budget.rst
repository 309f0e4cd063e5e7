Error budget
============

The budget takes the switch's insertion loss and isolation apart by mechanism, on the drawn core as
extracted. The budget testbench (tools/budget_runs.py, run by signoff at every corner) simulates the core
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
     - a 1 mH choke in series with every res_high_po of the core, which opens the gate, body, island,
       well and R_LINE resistors at 2.45 GHz and leaves the operating point unchanged
   * - Coff with the body resistors
     - the off nodes' conductance that the choked run leaves, removed from the full run's admittance
   * - of which the kit's body resistors
     - the nfet_01v8 cards with rbodymod = 0, from a copy of the kit's model file in the run folder
   * - extracted wiring removed
     - the extraction's capacitors taken out

The lines are taken one at a time, so they need not add up to the total. The rest, the total less the
dissipative lines, is mismatch loss and what the lines share. The extraction holds capacitance only, so the
wiring adds no loss of its own. Its line is the change of loss when the wiring capacitance is taken out,
and it is negative because the node MIMs were sized with that capacitance in place
(doc/notes/core-wiring-detune.md). The kit's cap_mim_m3_1 is a pure capacitor in ngspice, so no line holds
MIM series resistance.

Two checks close the budget. The budget network of the full runs is compared with the sp_tx and sp_rx
testbenches on transistors, run in the same bench, and a cascade of the Pi network's ABCD matrices, with each
core node as a shunt to ground, is compared with the nodal solution of the same runs. The first check is
the row budget_agreement and the second budget_pi_agreement, each at most 0.1 dB. The Pi cascade leaves
out any coupling between the core's RF nodes, so the second check would show one.

.. include:: error_budget_tables.rst

The kit gives every nfet_01v8 instance its own body resistors (rbodymod = 1, 50 ohm each). The schematic
unit is one instance of 16 fingers, while the extraction writes one instance a finger, so the schematic
carries the body resistors once where the layout has 16 in parallel. The last table compares the line on the
two netlists (`make budget` runs the schematic). The schematic core also lacks the wiring that the node
MIMs were sized with, so its totals are not comparable, only its body-resistor line.

Against the plan's budget at ss_hot (architecture, Network and loss budget), the inductors, the idle arm and
Ron take about 1.54 dB against the 1.56 dB planned, the bias networks 0.05 dB against 0.09 dB, and Coff with
the body resistors 0.01 dB against 0.10 dB.

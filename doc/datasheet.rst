Hurpi datasheet
===============

Hurpi is a single-pole double-throw transmit/receive antenna switch for the 2.4 GHz Bluetooth Low Energy radio
of a SKY130 chip. It connects the antenna (ANT) either to the power amplifier (TX) or to the low-noise amplifier
(RX), with at least 30 dB of transmit-to-receive isolation from 1.62 V to 1.98 V and from -40 C to 85 C. It
runs from the 1.8 V rail and draws well under 1 uA from it in every static mode.

Neither path holds a series transistor. Each arm is a two-stage lumped Pi ladder of two series inductors with a
shunt switch and a MIM capacitor at each inner node. With its shunts off, an arm passes the signal as a lumped
line. With its shunts on, the inductor next to the antenna resonates with the antenna node into a high
impedance, and the two shunts divide down what leaks past it. The transmit shunts are stacked nfet_01v8 pairs in
deep n-well between MIM DC blocks, with their source and drain islands held at V_OFF (about 0.56 VDD) while off.
The receive shunts are single nfet_01v8 devices in deep n-well. A break-before-make driver of transistor
inverters follows the TX_EN pin.

::

                                       ANT
                                        |
    TX --+-- L_T2 --+-- L_T1 -----------+----------- L_R1 --+-- L_R2 --+-- RX
         |          |                   |                   |          |
       S_T2       S_T1          C_ANT, R_LINE             S_R1       S_R2
     far stack  near stack                             near single  far single
         |          |                   |                   |          |
        VSS        VSS                 VSS                 VSS        VSS

    TX_EN, EN --> hurpi_driver --> GTX, BTX (S_T1, S_T2)   GRX (S_R1, S_R2)

Each arm is about 90 to 100 degrees long in total at 2.45 GHz (89 degrees receive and 103 degrees transmit at
tt, from the error budget) rather than two quarter-wave sections. Two textbook quarter-wave sections with
inductors of Q = 10 lose 2.07 to 2.51 dB with ideal switches, more than the 2.0 dB that the specification
allows, so the sections are shortened (Design review, DR-9). The two-stage ladder, the shunt-only paths and the
isolation mechanism are those of the technique.

The four inductors lie outside the drawn core. They are simulated as lumped models with a Q of 10 at 2.45 GHz.

============  ===========  ===========
Inductor      Between      Value (nH)
============  ===========  ===========
L_T1          ANT, TXM     3.2
L_T2          TXM, TX      2.4
L_R1          ANT, RXM     3.1
L_R2          RXM, RX      2.0
============  ===========  ===========

Pins and modes
--------------

=======  ================================  ===========================================
Pin      Kind                              Function
=======  ================================  ===========================================
ANT      RF                                antenna, 50 ohm, AC-coupled
TX       RF                                from the power amplifier, 50 ohm, AC-coupled
RX       RF                                to the low-noise amplifier, 50 ohm, AC-coupled
TX_EN    1.8 V CMOS input                  1 selects transmit, 0 selects receive
EN       1.8 V CMOS input, static          0 isolates both arms
VDD      supply                            1.8 V, 1.62 V to 1.98 V
VSS      ground                            RF and supply ground
=======  ================================  ===========================================

==  =====  ========  ==========  ==========
EN  TX_EN  Mode      TX shunts   RX shunts
==  =====  ========  ==========  ==========
0   any    isolate   on          on
1   1      transmit  off         on
1   0      receive   on          off
==  =====  ========  ==========  ==========

The RF pins sit at 0 V DC, so the antenna and both amplifiers must be AC-coupled. R_LINE (50 kohm) holds the
line at 0 V in receive mode. In every testbench the logic pins are driven by a buffer of the kit's standard
cells.

Grounding
---------

The shunts return their RF current to VSS, so isolation is set by the resistance and inductance of that
return as much as by the shunts themselves. hurpi_core draws VSS as five pieces on metal 5, each beside the
shunts and capacitors that return through it: the far TX stack, the near TX pair with C_TXM, the antenna
node (C_ANT, R_LINE, the bias rail and the substrate tie), the near RX pair with C_RXM, and the far RX unit
(see Layout). The pieces are not joined inside the core. Each must reach the chip's ground plane through its
own connection, and the level above must not join them through a narrow strap, because a resistance shared by
the RX shunts' returns costs isolation directly: in probe runs at review on the first drawing, 0.5 ohm in
series with their common return gave 41.1 dB at tt and 2 ohm gave 29.8 dB.

The power amplifier's and the low-noise amplifier's references must be the switch's own VSS, not a board
ground. With both on the chip's VSS and 0.5 nH between that VSS and the antenna's ground, every row holds at
every corner (rows package_* and core_package_*, see Design rows). With the ports referenced to a board ground
instead and 50 pH between the board and the chip's VSS, isolation falls to 32.0 dB at tt (150 pH: 22.4 dB,
500 pH: 11.4 dB), from probe runs at review on the capacitance-only extraction of the first drawing.

Operating conditions
--------------------

=====================================  ======  =======  ======  ====
Parameter                              Min     Typical  Max     Unit
=====================================  ======  =======  ======  ====
VDD                                    1.62    1.8      1.98    V
Temperature                            -40     27       85      C
Available input power at TX, transmit                   14      dBm
Source and load impedance                      50               ohm
=====================================  ======  =======  ======  ====

The design rows hold the TX devices within their rating at 14 dBm in steady transmit at every corner. They also
hold them there when 14 dBm is applied at island_ready_us after an entry from receive (ff_hot and ss_cold),
through TX_EN glitches and when EN drops (ff_hot), the corners that bound each case. At 17 dBm the device peaks
of steady transmit are within the rating at every corner (a stretch row), but the mode change and glitch cases
are not run there.

Switching is specified with the power amplifier off. Full power is allowed from island_ready_us after an entry
into transmit (see Mode changes). With VDD off or still ramping no shunt can be on, and isolation is only a few
dB, so the power amplifier must stay off until VDD is within its operating range and island_ready_us has
passed after EN and TX_EN select transmit. No supply ramp has been simulated.

Absolute maximum ratings
------------------------

The 1.8 V devices are held to 1.98 V across any two terminals, so VDD must not exceed 1.98 V. The input power
at TX in transmit mode is limited by the TX shunt stacks, whose devices see the RF swing. The table gives the
available input power at which the largest peak gate-to-channel or drain-to-source voltage of any TX device
reaches 1.98 V, at each corner.

.. include:: ratings.rst

With EN dropped in the middle of a packet at 14 dBm, the TX stacks turn on under the full swing, and the largest
gate-to-channel voltage reads 1.823 V at ff_hot (design row en_drop_gate). The margin to the rating is smallest
in that case.

Electrical characteristics
--------------------------

The rows below are those of the specification, from the CI run of commit 9dc9cf6 (``signoff run`` of the
whole switch and of the drawn core). Every testbench of the switch simulates the capacitance-only extractions of
the core, with each device's fingers merged, and of the drawn driver, with the top cell's wiring between them
and the lumped inductors. The same
small-signal rows on the core's resistance-and-capacitance extraction are under Design rows, where the
whole switch reads 1.81 dB TX loss, 44.6 dB isolation and 1.60 dB RX loss at ss_hot, its worst corner. Corners are tt (1.8 V, 27 C), ss_hot (1.62 V, 85 C, resistors and
capacitors high), ss_cold (1.62 V, -40 C, high) and ff_hot (1.98 V, 85 C, low).

.. include:: datasheet_tables.rst
   :start-after: .. begin electrical
   :end-before: .. end electrical

The transmit path does not compress by 1 dB within the p1db sweep, which ends at 22 dBm with the gain down by
less than 0.01 dB at every corner. The P1dB figure of 22 dBm is therefore a lower bound. The TX devices reach
their 1.98 V rating before the path compresses, from 19.5 dBm at ff_hot (see Absolute maximum ratings). The
model row compares the Verilog-A model with the transistors (see Model parameters and accuracy), and the logic
and flow rows come from the logic view (see Logic view).

.. figure:: datasheet_sparameters.png
   :width: 100%

   Insertion loss, isolation and return loss of both modes from 2.3 to 2.6 GHz at tt and at ss_hot, the corner
   of the highest transmit loss in the CI run of 9dc9cf6. The band of 2.40 to 2.48 GHz is shaded and the limits
   are dotted. ``make plots`` at commit 96ac5af (sp_tx and sp_rx), capacitance-only extractions of hurpi_core and of the drawn
   hurpi_driver. Script: tools/plot_sparameters.py.

.. figure:: datasheet_compression.png
   :width: 100%

   Transmit gain against available input power, and the largest peak voltages of any TX device, at tt. The 1 dB
   point lies above the sweep. ``make plots`` at commit 96ac5af (p1db), capacitance-only extractions of hurpi_core and of the drawn
   hurpi_driver. Script: tools/plot_compression.py.

Mode changes
------------

After a TX_EN edge the driver first isolates the arm that was on, and releases the other arm once the first
arm's gate drive has risen and a further delay has passed. The two release paths are cross-coupled, so the two arms are never
released together. Settling is the time from the edge until the selected path stays within 0.5 dB of the loss
of a run held in the target mode. The break-before-make gap is measured at the near shunts' gates.

.. include:: datasheet_tables.rst
   :start-after: .. begin timing
   :end-before: .. end timing

The gap that the function testbench prints at each corner runs from 210.8 ns at ff_hot to 379.7 ns at ss_cold
(278.3 ns at tt). After an entry into transmit, the TX islands charge from 0 V to V_OFF through the driver's
strong string for about 2 us and then hold on its hold string. island_ready_us is the time until every TX island
node stays within 50 mV of its transmit operating point, at most 1.39 us (ss_cold). Full input power is allowed
from island_ready_us on. With 14 dBm applied at island_ready_us after an entry from receive, the peak device
voltages stay within 1.98 V and the transmit loss within 2.0 dB at ff_hot and ss_cold (design rows
ready_power_gate, ready_power_drain and ready_power_loss).

.. figure:: datasheet_settling.png
   :width: 100%

   Loss of the selected path after a TX_EN edge in each direction at tt, with a 0 dBm tone, and its difference
   from the settled loss. The island level and slope at the end of each record are printed below the plot.
   ``make plots`` at commit 96ac5af (settle), capacitance-only extractions of hurpi_core and of the drawn hurpi_driver. Script:
   tools/plot_settling.py.

Supply current
--------------

.. include:: datasheet_tables.rst
   :start-after: .. begin supply
   :end-before: .. end supply

The row takes the worse of the two modes, each read from a run that starts at the mode's operating point. The
idd testbench of the same run printed these figures at tt:

====================================================  =====  ====
Figure                                                Value  Unit
====================================================  =====  ====
Supply current in transmit                            0.331  uA
Supply current in receive                             0.114  uA
Supply current in isolate                             0.114  uA
Charge drawn by one entry into transmit               0.44   nC
====================================================  =====  ====

The TX gate-level divider draws 0.11 uA in every mode, which sets the floor of receive and isolate. In transmit
the V_OFF hold string and its followers draw the further 0.22 uA.

Design rows
-----------

The design's own rows of the same run: the shunt units, V_OFF, the device voltages at 14 and 17 dBm, the mode
change and glitch cases, the kit junction cards and the drawn core alone with ideal ports.

.. include:: datasheet_tables.rst
   :start-after: .. begin own
   :end-before: .. end own

The rows of the layout configuration judge the drawn core on its resistance-and-capacitance extraction at every
corner: the core alone with ideal 50 ohm ports and mode levels, the same with 0.5 nH between the chip's VSS and
the antenna's ground, and the whole switch's sp testbenches with the driver's schematic in the metal testbench. The stretch rows print
each drawn unit's on resistance beside its schematic channel, the metal line of the TX loss, and the largest DC
resistance from each pin to a shunt or capacitor terminal against the metal budget of 0.1 ohm.

.. include:: datasheet_tables.rst
   :start-after: .. begin core
   :end-before: .. end core

The driver's own configuration runs the drawn driver alone on its capacitance-only extraction, with the core's
gates and islands as lumped loads and the top cell's wiring from hurpi_wires, through isolate, transmit,
receive, a 20 ns TX_EN glitch and isolate (benches/blocks/driver_tran.sp).

.. include:: datasheet_tables.rst
   :start-after: .. begin driver
   :end-before: .. end driver

The macro's own configuration runs the whole drawn macro, core and driver under the top cell, on its
resistance-and-capacitance extraction with the four lumped inductors, ideal 50 ohm ports and EN and TX_EN from
ideal sources (benches/macro_tx.sp).

.. include:: datasheet_tables.rst
   :start-after: .. begin macro
   :end-before: .. end macro

Model parameters and accuracy
-----------------------------

The Verilog-A model (models/hurpi_shunt.va, compiled with OpenVAF) is a two-terminal shunt element with a
control input. Its mode follows the control voltage, on with Ron in parallel with Con and off with Coff in
parallel with Rp. While off, a conductance up to 1/Ron sets in smoothly once the element's swing passes a
knee voltage, which is the model's compression. The model switch (cells/hurpi_model.spice) places one element
for each shunt unit of the drawn core, and keeps the transistor driver, the MIMs (the TX units' DC blocks
among them), R_LINE and the inductor models of the transistor switch.

The model testbench fits every element at each corner to AC runs of the extracted core at 2.45 GHz, at that
corner's gate and island levels from the driver, and fits the knee to transient runs of the far units at
rising swing. Each element also holds its node's share of the extracted wiring. The element is fitted to the
node admittance at 2.45 GHz, so the model matches the transistors there by construction, and the band figures
show how far the lumped element holds. The parameters come from the same CI run as the electrical table.

.. include:: model_tables.rst

The TX stacks showed no conduction up to 4.5 V of swing, the largest that the transient runs reach before
the upper body forward-biases into its deep n-well (doc/notes/model-swing-limit.md). Their knee is therefore a
lower bound, and so is the model's compression point. The model leaves out the frequency dependence of each
unit beyond one R and one C for each state, the swing dependence of the capacitance, rectification and the
charging of islands and bodies, device stress, switching transients and noise.

Error budget
------------

The error budget (doc/error_budget.rst) splits the insertion loss and isolation of the extracted core among
inductor Q, Ron, the bias networks, Coff with the kit's body resistors and the extracted wiring, each line from
a run of its own, and checks the budget's network and a fitted Pi network against the sp testbenches. At
ss_hot, the corner of the highest loss, the inductors take about 1.39 dB of the transmit loss. The budget
runs on the capacitance-only extraction, so it leaves out the metal's resistance. Its metal line comes from
the resistance extraction and is 0.14 to 0.19 dB of transmit loss and 6 to 8 dB of isolation over the corners,
most of it in the resistance at the fingers' terminals (doc/notes/finger-terminal-resistance.md).

Logic view
----------

rtl/hurpi_mode.sv holds the driver's decode in SystemVerilog. The driver's permits and timers are RC delays,
so they are input pins of the logic, which holds no clock and no loop.

==============  ====  ==========================================================================
Port            Dir   Function
==============  ====  ==========================================================================
en              in    EN pin, 0 isolates both arms
tx_en           in    TX_EN pin, 1 selects transmit
grx             in    RX gate level as sensed
tx_permit       in    tx_ready has been high for the TX release delay
rx_permit       in    island_ground has been high for one permit delay
ground_permit   in    GTX has been high for one permit delay
charge_permit   in    GRX has been high for one permit delay
gate_done       in    the gate divider's timer after an isolate request has run out
strong_done     in    the V_OFF string's timer after a release has run out
tx_isolate      out   1 turns the TX shunts on (GTX high)
rx_isolate      out   1 turns the RX shunts on (GRX high)
tx_ready        out   starts the TX release delay
island_ground   out   1 grounds BTX and starts the RX release delay
gate_strong     out   1 runs the 114 kohm gate divider
voff_strong     out   1 runs the strong V_OFF string
==============  ====  ==========================================================================

A self-checking Icarus testbench wraps the logic in models of the permits (with the fall time of the
transistor permit) and the gate networks and runs every mode change in both pin orders, glitches shorter than
the release delay and a seeded random walk, and a reset test starts from power-up with the pins unknown. A
test compares each gate of the RTL with the driver's netlist over every input combination. The stock
OpenROAD flow on sky130hd places and routes it and times it against a 20 ns virtual clock with input and
output delays at the slow and fast libraries with a 5% derate. The figures are the logic and flow rows of
the electrical table.

Layout
------

The macro's top cell, hurpi, holds the drawn core hurpi_core and the drawn mode driver hurpi_driver. The
driver lies below the core, centred under the points where its outputs reach the core's rails. The four
inductors are placed off the macro and connect at the RF pins. The macro's LEF abstract is written from its GDS
by Magic (``make macro``, build/lef/hurpi.lef), and its pins are listed below from that abstract.

.. figure:: hurpi_layout.png
   :width: 100%

   hurpi as drawn by tools/layout_macro.py, with hurpi_core above and hurpi_driver below, pictured by
   tools/layout_png.py (``make picture``).

.. include:: macro_pins.rst

Each RF pin is the whole metal-5 plate of its net, given as one or more rectangles, so each inductor and the
antenna can connect anywhere on the plate on metal 5 or through a bump on it. EN and TX_EN are metal-3 pins on
the macro's bottom edge. VDD is a metal-5 pad over the core's substrate ring. VSS is the core's five metal-5
return pieces in eight rectangles (Grounding). The driver's VSS joins the antenna's piece through the ring, so
the macro keeps one substrate tie. The abstract's obstructions are the drawn metal of every layer rather than
the whole area, because a covered top metal would leave ANT, RXM, RXP, VDD and three VSS pieces with no way in.
Every pin shape can be reached on its own layer from outside the macro (column Reached).

hurpi_core contains the TX shunt units with their DC blocks and feed-forward MIMs, the RX shunt units, the node
capacitors C_TXM and C_RXM, C_ANT, R_LINE and every bias resistor in 1186 x 263 um. The three TX units and the
three RX units are identical instances, and the two devices of each TX stack are mirror images. Each TX device
is drawn as 100 fingers of 6.8 um and each RX device as 50 fingers of 6.4 um. Every shunt's drain and source
buses are stacked to metal 5 straight onto the RF plate above and the VSS band below, and the VSS bands lie over
the bias and control rails, which run on metal 2 along the bottom of the core. Each control net leaves the core
on one of its bias lines, extended below its rail, and crosses the ring on a metal-5 column to a metal-4 track
above the driver.

hurpi_driver is 802 x 82 um in two blocks joined across a gap of one metal-2 column a net. The logic block
(tools/layout_driver.py) holds the gates and the six permits in two rows of single-finger transistors with a
channel of metal-3 tracks between them, and each permit's resistor and MIM in a tile above the rows. Each
permit's ramp carries a 0.8 x 0.8 um diode to VSS, so the MIM's via-4 cuts meet the kit's antenna ratio
at the trigger's gates (``make antenna`` reports no violation on the macro). The
pfet of the TX output stage sits in an n-well of its own on the gate level. The string block
(tools/layout_strings.py) holds the gate-level divider and the V_OFF string. Each divider is drawn as
interleaved res_high_po segments of one width and one length (160 um for the gate level, 200 um for the hold
string), so its ratio does not depend on the heads. The V_OFF string's diode and follower pairs stand side by
side with common orientation, and the lower diode and the sink pfet each sit in an n-well of their own, tied to
their bodies.

The top cell's own wiring adds 17.4 fF to ground on GTX, 29.5 fF on BTX and 38.4 fF on GRX, and nothing to EN
and TX_EN, whose pins are the driver's pads. Where the control lines run side by side it couples BTX to GRX
with 23.1 fF, GTX to GRX with 3.6 fF and GTX to BTX with 0.6 fF, which are kept between the nets.
tools/macro_wires.py writes these figures into cells/hurpi_wires.spice from the extractions of the macro, the
core and the driver (``make wires``), and every whole-switch testbench carries them.

The core also carries a label on the body and well net of every shunt unit. These nets attach the well-junction
model hurpi_wells in the switch's testbenches, because Magic extracts no p-well to deep n-well junction, and
connect to nothing outside the core. In the macro's own testbench they stay inside the macro, so its junctions
are Magic's linear well capacitors. In transmit mode every junction is reverse-biased. The two well models do
not read the same on one drawing. In runs of the design review at tt, macro_tx read 1.654 dB TX loss and
48.01 dB isolation, core_tx with hurpi_wells 1.711 dB and 48.07 dB, and core_tx with Magic's well capacitors
1.666 dB and 48.03 dB, so 0.045 dB of the 0.057 dB between the macro's row and the core's comes from the well
model and 0.012 dB from the top cell.

Current in the RF paths
~~~~~~~~~~~~~~~~~~~~~~~

The current testbench reads the RF current of every shunt unit and node capacitor at 17 and 20 dBm, available
at TX in transmit mode and at ANT in receive mode, and holds each RF path of the drawing against the kit's limit
for its layer at Tj = 90 C (RMS per um of width for metals, the DC-average figure per cut for vias). The table
gives each net's worst path, from the CI run of 9dc9cf6.

.. include:: current_tables.rst

Not met or not measured
-----------------------

Every row of the specification was met at every corner in the CI run of 9dc9cf6, on the capacitance-only
extraction and on the resistance-and-capacitance extraction, and every planted fault was caught. The driver's
configuration ended SIGNOFF OPEN on its mismatch row of V_OFF, and the other three configurations ended SIGNOFF
PASS. These items are open or bounded:

- V_OFF holds its 0.9 to 1.1 V window at the sign-off corners but not over the whole range. An operating
  point of the driver reads 0.897 V at ff, 1.62 V and 85 C and 1.137 V at tt, 1.98 V and -40 C. Three
  recorded attempts within the design (doc/notes/voff-window-attempts.md) did not close it, because a level
  that is a fraction of VDD fits the window only at exactly 0.556 VDD. The device-voltage rows that V_OFF
  protects are met at the sign-off corners. For the same cause the mean and three standard deviations of 30
  mismatch samples of the drawn driver leave the window, 0.8974 V at ss_hot and 1.1010 V at ff_hot (row
  driver_tx_island_bias_mismatch, on signoff/pending).
- The 1 dB compression point of the transistor switch is not measured, only bounded at 22 dBm, and the TX
  devices reach their rating first (Absolute maximum ratings).
- The model's TX knee and its compression point are lower bounds, because the TX stacks did not conduct
  within the swing that the knee's runs reach. The model is fitted to the capacitance-only extraction, so its
  elements hold no metal resistance.
- On the resistance extraction the drawn units read 4.77 (TX) and 4.84 ohm (RX) at ss_hot, above the 4.0 ohm
  of the loss budget's far unit, and the drawing's aims of 1.7 dB TX loss and 45 dB isolation at the worst
  corner are missed at ss_hot (1.80 dB, 44.6 dB). The VSS return to C_TXM's bottom plate and the RXM and RXP
  plates are over the metal budget of 0.1 ohm (stretch rows).
- The supply current of 0.331 uA at tt is within its 1 uA row. The crossings of the ranges outside CI are in
  doc/crossings.rst, from an earlier drawing of the core, where the whole switch ran in small signal only.
- The supply current misses the drawing's aim of 0.1 uA in every mode (Supply current). The idd testbench's
  reading with 14 dBm at TX drifts with the transient's tolerance and step, so it is not given as a figure of
  the circuit.
- The macro's row uses Magic's linear well capacitors and reads about 0.05 dB less TX loss than the core's rows
  with hurpi_wells on the same drawing (Design rows). The metal testbench of the core's configuration still
  runs the whole switch with the driver's schematic.
- The antenna pad and its ESD protection are not in any testbench (design review DR-39), and no supply ramp
  has been simulated (DR-40).
- The electrical, budget, model and current tables come from the CI run of 9dc9cf6. The plots come from
  ``make plots`` and the ratings from ``make ratings``, each at the commit that its caption or run line names.

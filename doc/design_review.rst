Design review
=============

The plan was broken by working concrete cases through it, and each case that held is listed here with its
fix and the run that covers it. Cases DR-1 to DR-11 come from the first review of the plan, DR-12 from a
second one. A run named in the last column is a row of signoff/hurpi.toml unless it is called a block run.
What is not run yet, or not yet at every corner, is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-1
     - high
     - A TX stack that only floats turns on at 2.7 to 3.3 threshold voltages of node swing at ff_hot, because
       the inner node's junctions split the swing 60/40 and low MIM raises the node swing to 1.2 times the
       incident wave. P1dB falls to 11 to 14 dBm.
     - The stacks sit between two MIM DC blocks, and the island is held at V_OFF while off and at 0 V while
       on. Feed-forward MIMs from the RF node to the upper gate, the inner node and the upper body balance
       the stack.
     - p1db (pin_1db_dbm, stack_share_pct, peak gate-to-channel and junction voltage of every TX device at
       12, 14 and 17 dBm); block run of hurpi_tx_shunt in doc/shunt_tables.rst
   * - DR-2
     - high
     - Gate and body resistors at 20/(wC) make each off stack a 1 to 2 kohm shunt and add 0.27 to 0.44 dB of
       loss.
     - Gate and body resistors of 11.5 to 12.2 Mohm um. The off units' parallel resistance is swept and
       held by its own rows.
     - sp_tx and sp_rx at every corner; shunt_off rows tx_shunt_off_resistance and rx_shunt_off_resistance;
       `make tables`
   * - DR-3
     - medium
     - A deep n-well tied straight to VDD holds the bodies at RF ground, so the upper device carries up to
       64% of the swing, and a forward drain-body junction over the well acts as the kit's npn and draws
       supply current.
     - Every deep n-well returns to VDD through 100 kohm of res_high_po, and the island bias keeps the TX
       junctions reverse-biased.
     - p1db peak junction voltages; idd (idd_tx_14dbm_ua, printed only)
   * - DR-4
     - high
     - The first fallback for P1dB could not be wired, overstressed the gate oxide with the island at VDD
       and discharged its blocks in 130 to 260 ns.
     - The driver makes BTX at V_OFF (two PMOS drops below VDD) while GTX is low and 0 V while it is high,
       and hurpi_tx_shunt has a bias pin. An NMOS switch discharges the island when the stack turns on.
       The two arms are tuned separately around the DC blocks' reactance.
     - sp_rx; settle; function; island discharge of 18.8 ns at tt in doc/shunt_tables.rst
   * - DR-5
     - medium
     - The mode logic has no clock, so static timing times no path and the slack rows print nothing.
     - Not built yet. The logic view will be timed against a virtual clock with input and output delays,
       and its flow script fails when no path is timed or a slack is not finite.
     - flow rows, on signoff/pending
   * - DR-6
     - medium
     - The loss budget counted Ron twice and left out the kit's per-instance body resistors, which differ
       between a one-instance schematic and a per-finger extraction.
     - The budget has a passive floor at Ron = 0 and separate lines for Ron, the bias networks, Coff with the
       body resistors, and wiring. Its network of the design takes each unit's off parallel resistance from
       the shunt tables, which hold the bias networks and the kit's body resistors together, so the body
       resistor line reads 0 until the two are swept apart. The schematic against extracted comparison waits
       for the drawn core.
     - `python3 -m hurpi.figures budget`; sp_tx and sp_rx; drawn core on signoff/pending
   * - DR-7
     - low
     - The settling line allowed 50 to 150 ns of non-overlap while the driver waits three gate time
       constants.
     - Gate networks of about 20 ns, a release delay of about 115 ns at tt from a res_high_po and MIM delay
       and a Schmitt trigger.
     - settle; function (bbm_gap_ns)
   * - DR-8
     - low
     - The CI time estimate left out the planted faults' reruns and a 2-core machine.
     - The planted circuit fault is aimed at sp_tx, which runs in seconds, and CI prints its own duration.
     - .ci/run
   * - DR-9
     - medium
     - Two textbook quarter-wave sections per arm with Q = 10 lose 2.07 to 2.51 dB, so the quarter-wave
       wording of the technique and the 2.0 dB row can't both hold.
     - Each arm is shortened to about 90 degrees in total, which departs from the two quarter waves of the
       technique. The two-stage ladder, the shunt-only paths and the isolation mechanism stay. The budget
       prints the arm phase and the textbook variant's loss.
     - tests/test_budget.py; `python3 -m hurpi.figures budget`
   * - DR-10
     - low
     - One wire-load file for the core only would leave the driver and its runs to the core without load
       once the core is drawn.
     - hurpi_core_wires (removed when the core is drawn) and hurpi_wires (driver pins and runs, kept).
     - settle; function
   * - DR-11
     - medium
     - In receive mode the only shunts that are on are the DC-blocked TX stacks, so the RF line has no DC
       path and floats behind AC-coupled ports.
     - R_LINE, 50 kohm of res_high_po from the antenna node to VSS.
     - function and idd print line_dc_mv in receive mode, with every RF port AC-coupled
   * - DR-12
     - medium
     - The nfet_01v8 model has no deep n-well terminal, so shunts drawn without the well's junctions leave
       the bodies floating ideally. The p-well to deep n-well and deep n-well to substrate junctions add
       to Coff and load the upper body.
     - Both shunt blocks carry sky130_fd_pr__model__parasitic__diode_pw2dn and __diode_ps2dn with estimated
       well areas. The shunt_off deck at tt, run once with the diode lines taken out, read the TX unit's off
       capacitance as 102 fF against 155 fF with them, and the RX unit's as 111 fF against 121 fF. The core's
       MIMs are tuned with the junctions in. Whether the extracted netlist holds the same junctions is checked
       once the core is drawn.
     - shunt_off rows tx_shunt_off_capacitance and rx_shunt_off_capacitance; drawn core on signoff/pending

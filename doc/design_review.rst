Design review
=============

The plan was broken by working concrete cases through it, and each case that held is listed here with its
fix and the run that covers it. Cases DR-1 to DR-11 come from the first review of the plan, DR-12 from a
second one, DR-13 to DR-20 from the review of the first circuit, DR-21 to DR-34 from the review of the model,
logic view and budget, DR-35 to DR-40 from the review of the drawn core, and DR-52 to DR-57 from the review of
the drawn driver and the macro's top cell. DR-41 to DR-51 belong to the reviews of the redrawn core and of the
next work items (the antenna pin's protection, harmonics, receive compression and the power states), which are
not built yet and are not listed here. A run named in the last column is a row of signoff/hurpi.toml unless it
names another configuration or is called a block run, and every such row that is built was met at its corners
in the CI run of commit 9dc9cf6 on 2026-12-25 (README, Results), except those on signoff/pending.

The review of the driver and the macro also worked cases that held: the drawn driver's supply current against
its schematic at tt (0.1128 against 0.1134 uA in isolate and receive, 0.3302 against 0.3317 uA in transmit),
the VSS return of the shunts through the macro (0.554 ohm to the farthest plate in the macro and in the core
alone), the driver's ground to the VSS pins (14.3 ohm, about 14 mV at 1 mA edges), the RF nets' coupling onto
GTX, BTX, GRX and the driver's nodes (the largest, TXM to BTX, 0.246 fF inside the core, about 1.4 mV on BTX at
14 dBm), the dividers' common-centroid arrays (a 1% error in the gate divider's upper resistor moves the gate
level by 0.5 mV) and the EN and TX_EN pins (metal 3 on the bottom edge, gate areas 1.22 and 1.04 um2). The
resistances and couplings were read from the extractions and not simulated.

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
     - The logic view is timed against a 20 ns virtual clock with input and output delays at the slow and
       fast libraries with a 5% derate, and tools/flow.py fails when an output ends no timed path or a slack
       is not finite.
     - flow_routing, flow_setup_slack, flow_hold_slack
   * - DR-6
     - medium
     - The loss budget counted Ron twice and left out the kit's per-instance body resistors, which differ
       between a one-instance schematic and a per-finger extraction.
     - The plan's budget has a passive floor at Ron = 0. The budget of the drawn core takes each line from a
       run of the extracted core with one mechanism made ideal, so the bias networks (choked at RF) and the
       kit's body resistors (rbodymod = 0) have lines of their own (doc/error_budget.rst). The body-resistor
       line reads about 0.06 dB on the one-instance schematic and 0.003 dB on the per-finger extraction at
       tt (`make budget`).
     - budget testbench, rows budget_agreement and budget_pi_agreement; `make budget`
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
     - hurpi_core_wires left every bench once the core was drawn and is removed, because the budget now
       takes the wiring from the extraction. hurpi_wires (driver pins and runs) stays.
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
     - Each shunt unit brings out its bodies and well, and hurpi_wells holds their pw2dn and ps2dn junctions
       with estimated well areas, as project copies of the kit's cards with rs = 0 (DR-13). The shunt_off
       deck at tt, run once with the diode lines taken out, read the TX unit's off capacitance as 102 fF
       against 155 fF with them, and the RX unit's as 111 fF against 121 fF. Magic extracts no pw2dn
       junction, so the simulated core is the extraction without its well capacitors plus hurpi_wells
       (doc/notes/core-wiring-detune.md); the junctions bench compares the project's cards with the kit's.
     - shunt_off rows tx_shunt_off_capacitance and rx_shunt_off_capacitance; junctions rows
       pw2dn_card_capacitance, ps2dn_card_capacitance, pw2dn_card_leakage and ps2dn_card_leakage
   * - DR-13
     - high
     - At ss_cold the whole-circuit transient crawled at femtosecond steps while the TX islands charged and
       stopped at its 15-minute limit, so the switch was not shown to work at the slow cold corner.
     - The kit's well-junction cards carry rs of 900e-12 over an area of 1e12, which ngspice turns into a
       series resistance of about 1e-12 ohm. The project uses copies of the cards with rs = 0, written by
       tools/junction_models.py from the kit's file, and the LNA's ESD pair runs with rs_int = 0. Capacitance
       and reverse current are unchanged (doc/notes/junction-series-resistance.md).
     - function_corners at all four corners; junctions rows
   * - DR-14
     - high
     - V_OFF read 0.61 V at ss_cold and 1.42 V at ff_hot, so a TX device saw 2.11 V gate to channel at 17 dBm
       at ff_hot, above the 1.98 V rating.
     - V_OFF is a fraction of VDD from a string of low-threshold diodes with a strong phase after each
       release and a hold phase after it (doc/notes/driver-voff-spread.md).
     - tx_island_bias at every corner, tx_island_bias_mismatch; p1db rows tx_device_gate_14dbm,
       tx_device_drain_14dbm, and the stretch rows tx_device_gate_17dbm and tx_device_drain_17dbm
   * - DR-15
     - high
     - Each d1 island charged through 60 kohm into its DC block and was still 0.2 V short of V_OFF 40 us
       after the edge, while p1db starts with the islands at V_OFF.
     - The island sequence charges the islands through the strong V_OFF phase before the hold phase
       (doc/notes/driver-island-charging.md). Full power is allowed from island_ready_us, as the datasheet
       states.
     - island_ready at every corner; island_power rows ready_power_gate, ready_power_drain and
       ready_power_loss at ff_hot and ss_cold, 14 dBm applied at island_ready_us after an entry from receive
   * - DR-16
     - medium
     - The island discharge switch and BTX's ground followed GTX directly, so s2 fell in about 1 ns while the
       gates rose in about 20 ns, and M2 carried 2.2 to 2.4 V drain to source with 14 dBm on the path.
     - The driver grounds the island only once the stack's gates are up (doc/notes/island-discharge-order.md).
       With EN dropped mid-packet the far stack shorts the PA, and its gates at VDD read 2.02 V against
       the channel. The TX output stage now drives the gates to 0.97 VDD, from a divider held in every mode
       (doc/notes/en-drop-gate-oxide.md).
     - glitch rows glitch_drain, glitch_gate, en_drop_drain and en_drop_gate at ff_hot
   * - DR-17
     - medium
     - The settled loss was the tail of the same 1.05 us record, so a drift slower than 1 dB/us passed as
       settled.
     - Each edge's reference is a run of the same deck held in the target mode from its operating point. The
       record runs 1.2 us past the edge, so output that is still off its reference after the 1 us limit
       reads as late or as never settled. The island level and slope are printed beside each record.
     - settle at every corner; tests/test_settling.py
   * - DR-18
     - medium
     - The p1db stress figures were taken at a 20 ps step, which moved the junction figures, and the shunt
       tables held V_OFF at 1.0 V at every corner.
     - A step study at 2 to 20 ps, outside CI (doc/p1db_step_study.rst): the compression holds within
       0.02 dB and the gate-to-channel peak falls as the step shrinks, so the gated figures at 20 ps are upper
       bounds and CI keeps 20 ps. The junction figures and DC levels do not converge with the step and are
       printed, not gated. The shunt tables and the shunt_off bench run at each corner's own V_OFF from the
       driver.
     - p1db; shunt_off; `make tables`; tools/p1db_step_study.py
   * - DR-19
     - low
     - idd_ua was read 2 to 3 us after entering transmit, mostly island charge, and 12 uA flowed while
       transmitting at 14 dBm.
     - Each mode's static current is read from a run that starts at its operating point, with the island
       level and slope printed; the charge per entry is printed. The 12 uA flowed through the deep n-well
       resistors into wells pumped by the junction cards' series resistance and went with DR-13's fix
       (doc/notes/idd-transmit-14dbm.md).
     - idd (idd_ua, idd_charge_nc, idd_tx_14dbm_ua, idd_entry_14dbm_ua)
   * - DR-20
     - medium
     - .ci/run installed Python packages into the system interpreter, which fails on an externally managed
       interpreter.
     - A virtual environment under build/venv, made by the Makefile and used by `make`, `make test` and CI.
     - .ci/run on a fresh clone

Review of the model, the logic view and the error budget
--------------------------------------------------------

The Verilog-A model, the logic view with its flow and the error budget of the drawn core were read and run
by two reviewers with no part in them, one for the logic view and the budget, one for the model, each
working concrete cases in copies of the project (mutants of the RTL, reruns of single decks with changed
parameters). No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Case
     - Severity
     - Failing case
     - Fix, or reason for none
     - Test or run
   * - DR-21
     - medium
     - The budget's choke went on each resistor's first terminal, which Magic writes bias side first for 10 of
       34 resistors (all of unit t1b), so those stayed on the RF node with their end capacitance and read
       as Coff loss. The Coff line read 0.0085 dB against 0.0037 dB with the chokes placed consistently.
     - The choke goes on the RF end of each resistor, whichever terminal comes first, and a resistor with no
       single RF end fails the run. The bias line takes only the conductance that each node loses.
     - budget; tests/test_core_budget.py
   * - DR-22
     - medium
     - The ABCD check compared a Pi cascade with the nodal solution of the same admittances, which are
       diagonal, so it read 1e-15 dB and could not fail.
     - A Pi network of lumped elements is fitted to the core runs (fixed capacitance from a run with an arm's
       devices removed, Ron and a series capacitance, Coff with a series resistance, the bias networks'
       resistance) and solved by its ABCD equations against the sp testbenches. Its loss lines are printed
       beside those of the runs.
     - budget_pi_agreement; tests/test_core_budget.py
   * - DR-23
     - medium
     - The RTL left out the gate-level and strong-string decodes of the driver, so a slip there passed the
       logic bench and the flow, and nothing compared the RTL with the netlist.
     - The RTL holds the strong phases of the gate divider and the V_OFF string, with the two timers as
       input pins, and the testbench checks when each string runs. A test derives each gate of the driver
       from its transistors and compares it with the RTL over all 512 input combinations. 14 slips of the
       RTL, the review's among them, fail the bench (doc/notes/logic-view-strong-strings.md).
     - logic_bench; tests/test_driver_logic.py
   * - DR-24
     - low
     - The logic testbench took a permit's fall as instant, while the transistor permit discharges its MIM
       through a 1 um device.
     - The permit's fall was measured at 2.9 to 6.3 ns (make permit), and the testbench models it. Within
       that window the transistor driver releases an arm on a permit still high, as the RTL does. A run of the
       driver with TX_EN back inside the window (benches/blocks/driver_window.sp) showed the islands back
       within 50 mV sooner than after an ordinary entry, so the window is allowed for in the checks with
       that reason (doc/notes/permit-fall-window.md).
     - logic_bench; benches/blocks/permit_tran.sp
   * - DR-25
     - low
     - A budget run whose driver operating point fell back to a transient op, or whose levels were not those
       of the mode, would have passed.
     - The core decks seed the driver's operating point, and the run fails on a transient fallback and on
       levels outside the mode.
     - budget; tests/test_core_budget.py
   * - DR-26
     - low
     - A unit whose gate net lost its label would have been left unshorted in the Ron run without a failure.
     - The Ron run must find the devices of every unit of the arm. Isolation joins the sp agreement figure.
     - budget; tests/test_core_budget.py
   * - DR-27
     - high
     - The fitted on capacitance of the TX elements is about -2 pF, and a parallel G and negative C has a
       pole in the right half plane, so a receive-mode transient of the model stopped at its first steps.
     - Con is held at 0 or above in the fit and in the Verilog-A parameter, and its fitted value is
       printed. The model bench runs a 20 ns receive transient at every corner, which must reach its end.
     - model (model_rx_transient_loss_db, model_rx_transient_ns); tests/test_shunt_model.py
   * - DR-28
     - medium
     - tx_il_error_db is exact by construction at 2.45 GHz, so the locked row tests the substitution only.
       Halving the TX Coff moved it by 0.13 dB and passed.
     - Own rows hold the RX loss and isolation of the model within 0.1 dB, and with Con held at 0 the fit is
       no longer exact there. A slip in the circuit is caught through the fitted parameters, not the
       agreement rows.
     - model_rx_agreement, model_isolation_agreement
   * - DR-29
     - medium
     - The model netlist's defaults were the tt fit, so a renamed parameter ran silently on tt values.
     - Every default leaves its element open, so a parameter that does not arrive reads as a gross error.
     - model_agreement, model_rx_agreement
   * - DR-30
     - medium
     - The TX knee is not fitted from the simulation: no conduction shows up to 4.5 V of swing, the most the
       runs reach before the upper body forward-biases, so the knee is set by that top and the onset width
       is a fixed ratio. The RX width is fixed as well and fits poorly at ss_cold.
     - Not fixed. The TX knee is printed and tabled as a lower bound (tx_knee_bound = 1), and the onset
       widths stay fixed ratios. The compression term is only printed, no row reads it.
     - model (tx_knee_bound); doc/notes/model-swing-limit.md
   * - DR-31
     - medium
     - The model's P1dB of 26 dBm was printed as a figure, though it lies beyond the swing that the knee's
       runs reach and rests on the knee's lower bound.
     - The datasheet's table says so beside the figure.
     - tools/model_table.py
   * - DR-32
     - low
     - The planted fault of the model had no recorded run.
     - The fault (TX DC blocks of 21 um squares in the unit and its drawing) was run at four corners before
       it landed, with the TX unit Ron at 6.4 to 8.1 ohm against 4.0 ohm, and it runs in every CI run.
     - fault tx_dc_block_small
   * - DR-33
     - low
     - The fault is caught through reactance read as resistance, because the element's on resistance is its
       parallel form and takes any unit reactance left beyond the model's own blocks.
     - The row's text says so, and the fitted Con is printed beside it.
     - model_tx_unit_on_resistance
   * - DR-34
     - low
     - The fit runs drive the core's RF nodes from ideal sources, while the specification asks benches for a
       real source impedance.
     - Not changed. The block runs characterise the core's admittance at each node, for which the node
       voltage must be set, and the switch testbenches that the rows compare keep their 50 ohm ports.
     - model
   * - DR-35
     - high
     - Extracted with resistance as well as capacitance, the drawn core read 2.98 dB TX loss, 20.9 dB
       isolation and 2.91 dB RX loss at tt. Each RX unit returned its sources through a 0.6 um by 115 um
       metal-2 tie (about 27 ohm), and the core reached its one vss label at the left end through a 2 um
       rail.
     - Every shunt returns on the top metals into a vss band under it: RX source buses stacked to metal 5
       and dropped as a device-wide plate, the TX DC-block bottom plates straight into a metal 3 to 5 band.
       VSS is drawn in five labelled pieces beside the shunts that return through them, joined by the level
       above, with one substrate tie. The core's rows are judged on the resistance extraction
       (doc/notes/core-rf-return.md).
     - signoff/hurpi_core.toml: core_tx_insertion_loss, core_tx_rx_isolation, core_rx_insertion_loss,
       core_return_loss_tx_mode, core_return_loss_rx_mode and the switch_* rows (metal); fault
       rx_source_tie
   * - DR-36
     - high
     - Single 0.23 um metal-1 straps along 32 um (RX) and 42.5 um (TX) fingers added 2.2 ohm to an RX unit
       and 1.8 ohm to each TX device. The long fingers were there to keep the extracted device count down.
     - 100 fingers of 6.8 um a TX device and 50 of 6.4 um an RX unit, about 0.05 and 0.09 ohm of strap a
       side. The capacitance-only netlist merges each device's fingers for the transients. The TX p-wells grow
       by 1 um so the unit's off capacitance keeps its window (doc/notes/finger-straps.md). What remains is
       the resistance at the fingers' terminals (doc/notes/finger-terminal-resistance.md).
     - signoff/hurpi_core.toml: unit_ron (stretch rows tx_unit_on_resistance, rx_unit_on_resistance beside
       the schematic units), metal (tx_metal_line), resistance (the *_metal_resistance stretch rows)
   * - DR-37
     - high
     - At 14 dBm the RX source tie ran at 2.7 times the kit's metal-2 current limit, the strap ends at 1.4
       times and the two tie via2 at ten times their figure.
     - Every RF path is drawn for 20 dBm. tools/layout_core.py writes a table of each path's layer, width or
       cut count and the shunts or capacitors whose current it carries, and the current testbench holds the
       simulated currents against the kit's limits from its technology LEF.
     - current (rf_current_density at 17 dBm at every corner, 20 dBm printed); doc/current_tables.rst
   * - DR-38
     - medium
     - The testbenches tied the ports and the core's VSS to one ideal ground. With the ports on a board ground
       and 50 pH between it and the chip's VSS, isolation fell to 32.0 dB.
     - A package case: 0.5 nH between the chip's VSS and the antenna's ground, with the PA and LNA referenced
       to the chip's VSS. The datasheet says how the VSS pins and each port's reference must be connected.
     - package_* rows of signoff/hurpi.toml (whole switch) and core_package_* rows of
       signoff/hurpi_core.toml (core alone, resistance extraction)
   * - DR-39
     - medium
     - The ANT pin has no pad capacitance or ESD path in any testbench. 150 fF and a pair of the kit's ESD
       diodes raised TX loss from 1.54 to 1.66 dB at tt before retuning.
     - Not fixed yet. The antenna pad, its protection and the retuned antenna node belong with the drawn
       macro and its pads, which are not drawn yet.
     - none yet
   * - DR-40
     - medium
     - With the supply off or ramping and the PA on, no shunt can be on: isolation reads 5.6 dB at 1 mV of VDD.
     - Not fixed yet. No ramp testbench and no sequencing rule exist. The datasheet's sequencing rule (PA off
       until VDD and island_ready_us) is the only cover.
     - none yet
   * - DR-52
     - medium
     - The macro's LEF gave each RF pin only the strip of its metal-5 plate under the label (ANT 47 of
       1,298 um2, TXM a 2.02 by 40 um strip of 37,052 um2), and covered the rest of every layer with one
       obstruction, which closed ANT, RXM, RXP, VDD and three VSS pieces in on metal 5. A connection held to
       the TXM strip would carry 44.7 mA RMS at 20 dBm against about 45 mA for its width. signoff's LEF
       check passed, because each strip lies on its own net's metal.
     - A pin-purpose shape over each whole plate, the VDD column and the EN and TX_EN pads, every rectangle
       labelled for Magic, and obstructions as drawn (doc/notes/macro-lef-pins.md). The script fails when a
       pin's area in the abstract differs from its pin shape.
     - ``make macro`` (pin areas) and ``make pins``, which fails when no shape of a pin can be reached from
       outside the macro past the obstructions
   * - DR-53
     - medium
     - Magic's antenna check on the drawn macro found six violations, all in the driver, one at each
       permit's ramp, where the MIM's top plate meets the Schmitt trigger's gates: effective ratio 4847 on
       the 22 um MIMs and 8012 on the strong timer's 30 um MIM against 2714 at the metal-4 plane. signoff
       runs no antenna rules, and the check had been run on the core only.
     - A 0.8 by 0.8 um sky130_fd_pr__diode_pw2nd_05v5 from each ramp to VSS, in the schematic and the
       drawing. The ramps stay within 5.5 mV of VSS or above, so the diodes stay off, and the driver's rows
       moved by about 1% (doc/notes/driver-antenna-ratio.md).
     - ``make antenna`` on the whole macro, which fails on any violation or an unread log; the driver's
       rows of signoff/hurpi_driver.toml
   * - DR-54
     - medium
     - V_OFF is sampled for mismatch only at tt, where it sits mid-window (1.015 V). With 40 samples of the
       drawn driver alone (seed 1), V_OFF at ss_hot read 0.9023 V on average with a standard deviation of
       1.84 mV, and 4 samples fell below 0.9 V (lowest 0.8989 V). At ff_hot it read 1.0959 V with 1.68 mV,
       highest 1.0995 V. The diode and follower pairs stand side by side without interleaving or dummies,
       which was read from the drawing and not simulated, because the models hold no gradient term.
     - Not fixed. The window leaves no room for any spread when V_OFF is a fraction of VDD
       (doc/notes/voff-window-attempts.md, three recorded attempts). A sampled row holds the mean and three
       standard deviations to the window, is printed as unmet with its figures and stands on
       signoff/pending. The peak device voltages that V_OFF protects keep at least 0.43 V of margin at the
       CI corners.
     - signoff/hurpi_driver.toml: driver_tx_island_bias_mismatch (30 samples at ss_hot and ff_hot)
   * - DR-55
     - low
     - The macro's row and the core's disagree on one drawing. At tt macro_tx read 1.654 dB TX loss and
       48.01 dB isolation, core_tx with hurpi_wells 1.711 dB and 48.07 dB, and core_tx with Magic's linear
       well capacitors 1.666 dB and 48.03 dB. 0.045 dB of the 0.057 dB comes from the well model, because
       hurpi_wells can't reach the body and well nets inside the macro, and 0.012 dB from the top cell.
     - The macro's testbench and the datasheet say which well model each row uses. The core's rows, with
       hurpi_wells, remain the ones held to the specification.
     - none; the datasheet gives the macro's and the core's tables
   * - DR-56
     - low
     - tools/macro_wires.py lumped all of the top cell's wiring to VSS and counted the coupling between the
       control lines on both nets. The top cell alone adds 23.1 fF between BTX and GRX and 3.6 fF between GRX
       and GTX. Estimated by hand from the extractions, not simulated: with EN dropped in transmit and BTX held
       weakly, a GRX edge kicks BTX by about 80 mV for about 1 ns. The islands see under 1 mV.
     - cells/hurpi_wires.spice keeps the coupling between the driver's nets and lumps only the rest to VSS.
     - ``make wires``; the glitch and EN-drop rows of the whole switch at ff_hot
   * - DR-57
     - low
     - The documents gave only part of the reason that the supply current misses the 0.1 uA aim. At tt the
       drawn driver draws 0.1128 uA in isolate and receive (the gate-level divider) and 0.3302 uA in
       transmit, where the V_OFF hold string and its followers add 0.22 uA (schematic 0.1134 and
       0.3317 uA). At ff_hot transmit reads 0.595 to 0.636 uA over 40 samples.
     - README and datasheet name both strings. Reaching 0.1 uA would need strings of some tens of Mohm, which
       costs area and V_OFF settling.
     - idd (supply current row at tt)

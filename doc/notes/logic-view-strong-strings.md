# Strong strings in the logic view

## Failure

The logic view held the driver's isolate, release and island decodes but not the two decodes that run its strong phases: the 114 kohm gate divider (xgate_strong_gate, a NOR of tx_isolate_b and the gate timer's gate_done) and the strong V_OFF string (xstrong_gate, a NOR of island_ground and the strong timer's strong_done), with their sense inverters. A slip in either gate of the transistor driver, such as the strong string taking island_on in place of island_ground so that it runs in isolate and receive, left the logic testbench and the flow unchanged, and nothing compared the logic view with the netlist.

## Fix

The logic view now takes gate_done and strong_done as timer inputs, like the other permits, and drives gate_strong and voff_strong. The output for the net strong is named voff_strong because strong is a SystemVerilog keyword.

The testbench's harness times both timers from the permit transient (rise delays of 1060 ns and 1930 ns at tt, 1400 ns and 2530 ns in the slow harness) and checks the strong windows whenever a pin, the tx arm, the islands or a timer moves:

| String | Must run | Must be off |
|---|---|---|
| Gate divider | from a TX isolate until the gate timer has run | while the TX arm is released, and after the gate timer |
| V_OFF string | while the islands are released, until the strong timer has run after the TX release | while the islands are grounded, and after the strong timer |

Both strings must be off in every settled mode, so the settling time is now 3.5 us. A window that follows a TX phase shorter than the timer's fall need not open (see Permit fall window).

tests/test_driver_logic.py compares the netlist with the logic view. python/hurpi/driver_logic.py reads cells/hurpi_driver.spice, derives the truth table of each logic cell (inverter, nand3, nor2) from its transistors at switch level, and takes every instance of those cells in hurpi_driver with its nets. The permits and everything analog are the boundary. Icarus evaluates the logic view over all 512 input combinations, and every output must equal the driver's net of the same name, evaluated through the gates back to the logic view's inputs. The drive stages must follow their outputs (gtx and grx the isolate requests, gate_strong_b and strong_b the complements of the strong decodes), every logic gate must lie on the path to an output or a drive stage, and every permit must time the net that the harness times. The test fails on a netlist line it cannot read, a cell that is not single-stage CMOS, a loop or a doubly driven net, and it catches swapped or changed inputs on changed copies of either file, the strong-string slip above among them.

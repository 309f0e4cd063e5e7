# Current density of the RF paths

## Failure

At 14 dBm and tt each near RX unit carried 9.8 mA RMS (19.5 mA at 20 dBm). Its 0.6 um metal-2 source tie ran at
2.7 times the kit's metal-2 limit, the 0.23 um metal-1 strap ends at 1.4 times, and the tie's two via2 at ten
times their DC-average figure. No testbench read the current in any path.

## Cause

The paths were drawn for capacitance, with no width set by the current that they carry.

## Fix

tools/layout_core.py writes build/gds/hurpi_core_paths.json beside the drawing: each RF path's layer, its width
or cut count, how many equal pieces share it, and the shunt units or node capacitors whose current it carries.
The current testbench (tools/current_bench.py) splits each unit's and capacitor's RF net in its own copy of the
netlist, reads the terminal currents at 17 and 20 dBm in transmit (at TX) and receive (at ANT), and holds each
path against the limits of the kit's technology LEF. The sum of RMS currents bounds the RMS of their sum, so a
shared path is judged high. A via's RMS current is held to the via's DC-average figure.

With the short fingers, the source plates and the vss bands, the worst path is the RX drain strips: 0.39 of the
metal-1 limit at 17 dBm and 0.55 at 20 dBm at tt.

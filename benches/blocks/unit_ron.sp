hurpi_tx_shunt and hurpi_rx_shunt on, drawn and schematic, real part of the impedance at the rf pin at 2.45 ghz
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/build/units/shunt_schematics.spice

vsupply vdd 0 {vdd}

* drawn units, tx gate at vdd with its island at 0 v, rx gate at vdd
* magic's extraction of a unit keeps its well capacitors, so the junctions count twice here. without
* hurpi_wells the drawn units read 0.4% higher at tt
vtx tx 0 dc 0 ac 1
xtx tx vdd 0 vdd 0 tx_body1 tx_body2 tx_well hurpi_tx_shunt
xtx_wells tx_body1 tx_body2 tx_well 0 hurpi_tx_wells
vrx rx 0 dc 0 ac 1
xrx rx vdd vdd 0 rx_body rx_well hurpi_rx_shunt
xrx_wells rx_body rx_well 0 hurpi_rx_wells

* schematic units, the same bias
vtx_schematic tx_schematic 0 dc 0 ac 1
xtx_schematic tx_schematic vdd 0 vdd 0 tx_schematic_body1 tx_schematic_body2 tx_schematic_well hurpi_tx_shunt_schematic
xtx_schematic_wells tx_schematic_body1 tx_schematic_body2 tx_schematic_well 0 hurpi_tx_wells
vrx_schematic rx_schematic 0 dc 0 ac 1
xrx_schematic rx_schematic vdd vdd 0 rx_schematic_body rx_schematic_well hurpi_rx_shunt_schematic
xrx_schematic_wells rx_schematic_body rx_schematic_well 0 hurpi_rx_wells

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
* the real part leaves out the tx dc blocks' reactance
let tx_unit_ron_ohm = real(-1/i(vtx))
let rx_unit_ron_ohm = real(-1/i(vrx))
let tx_unit_ron_schematic_ohm = real(-1/i(vtx_schematic))
let rx_unit_ron_schematic_ohm = real(-1/i(vrx_schematic))
echo "tx_unit_ron_ohm = $&tx_unit_ron_ohm"
echo "rx_unit_ron_ohm = $&rx_unit_ron_ohm"
echo "tx_unit_ron_schematic_ohm = $&tx_unit_ron_schematic_ohm"
echo "rx_unit_ron_schematic_ohm = $&rx_unit_ron_schematic_ohm"
.endc
.end

hurpi_tx_shunt and hurpi_rx_shunt off, small signal at 2.45 ghz, island bias at the driver's v_off
.include $ROOT/cells/hurpi_tx_shunt.spice
.include $ROOT/cells/hurpi_rx_shunt.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_driver.spice

vsupply vdd 0 {vdd}
vgate g 0 0
vbias b 0 1.0

* driver held in transmit, its btx is this corner's v_off
xdriver vdd vdd driver_gtx driver_btx driver_grx vdd 0 hurpi_driver

vtx tx 0 dc 0 ac 1
xtx tx g b vdd 0 tx_body1 tx_body2 tx_well hurpi_tx_shunt
xtx_wells tx_body1 tx_body2 tx_well 0 hurpi_tx_wells

vrx rx 0 dc 0 ac 1
xrx rx g vdd 0 rx_body rx_well hurpi_rx_shunt
xrx_wells rx_body rx_well 0 hurpi_rx_wells

.control
set num_threads=1
op
let voff_v = v(driver_btx)
echo "voff_v = $&voff_v"
alter @vbias[dc] = $&voff_v
ac lin 1 2.45e9 2.45e9
let ytx = -i(vtx)
let yrx = -i(vrx)
let tx_rp_ohm = 1/real(ytx)
let tx_cp_ff = 1e15*imag(ytx)/(2*pi*2.45e9)
let rx_rp_ohm = 1/real(yrx)
let rx_cp_ff = 1e15*imag(yrx)/(2*pi*2.45e9)
echo "tx_rp_ohm = $&tx_rp_ohm"
echo "tx_cp_ff = $&tx_cp_ff"
echo "rx_rp_ohm = $&rx_rp_ohm"
echo "rx_cp_ff = $&rx_cp_ff"
.endc
.end

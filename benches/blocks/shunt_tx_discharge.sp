hurpi_tx_shunt island discharge when the stack turns on

.include header.spice
.param voff=1.0

vsupply vdd 0 {vdd}
vgate g 0 pwl(0 0 10n 0 11n {vdd})
vbias b 0 pwl(0 {voff} 10n {voff} 11n 0)
rport rf 0 50
xshunt rf g b vdd 0 body1 body2 well hurpi_tx_shunt
xwells body1 body2 well 0 hurpi_tx_wells

.control
set num_threads=1
save xshunt.d1 xshunt.mid xshunt.s2 rf
tran 0.1n 200n
let island = max(max(v(xshunt.d1), v(xshunt.mid)), v(xshunt.s2))
meas tran island_low when island=0.1 fall=1
let discharge_ns = 1e9*(island_low - 10n)
meas tran rf_min min v(rf)
echo "discharge_ns = $&discharge_ns"
echo "rf_min_v = $&rf_min"
.endc
.end

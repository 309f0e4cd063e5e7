hurpi idd: supply current in each mode
.include $ROOT/cells/hurpi.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_core_wires.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* isolate, transmit, receive 3 us each, then transmit with a 14 dbm tone
.param tone = 2.45e9
.param source = {sqrt(0.4*pwr(10, 14/10))}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 pwl(0 0 3u 0 3.001u {vdd})
vtx_en tx_en_in 0 pwl(0 {vdd} 6u {vdd} 6.001u 0 9u 0 9.001u {vdd})
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi

vpa_env pa_env 0 pwl(0 0 10u 0 10.005u {source})
bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1
save i(vdd) v(ant)
tran 1n 10.4u

meas tran isolate avg i(vdd) from=2u to=3u
meas tran transmit avg i(vdd) from=5u to=6u
meas tran receive avg i(vdd) from=8u to=9u
meas tran transmit_14dbm avg i(vdd) from=10.2u to=10.4u
meas tran line_dc avg v(ant) from=8u to=9u

let idd_isolate_ua = -isolate*1e6
let idd_transmit_ua = -transmit*1e6
let idd_receive_ua = -receive*1e6
let idd_tx_14dbm_ua = -transmit_14dbm*1e6
let idd_ua = idd_transmit_ua
if idd_receive_ua gt idd_ua
  let idd_ua = idd_receive_ua
end
let line_dc_mv = line_dc*1e3
echo "idd_ua = $&idd_ua"
echo "idd_isolate_ua = $&idd_isolate_ua"
echo "idd_transmit_ua = $&idd_transmit_ua"
echo "idd_receive_ua = $&idd_receive_ua"
echo "idd_tx_14dbm_ua = $&idd_tx_14dbm_ua"
echo "line_dc_mv = $&line_dc_mv"
.endc
.end

hurpi_driver break-before-make transient
.include $ROOT/cells/hurpi_driver.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tx_hold=1 holds transmit from the operating point
.param tx_hold=0
.param low={tx_hold*vdd}

vdrive vdd_drive 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* pins driven by kit buffers
ven en_source 0 pwl(0 {low} 1u {low} 1.001u {vdd} 9u {vdd} 9.001u {low})
vtx tx_source 0 pwl(0 {vdd} 4u {vdd} 4.001u {low} 6u {low} 6.001u {vdd} 8u {vdd} 8.001u {low} 8.02u {low} 8.021u {vdd})
xen_buffer en_source 0 0 vdd_buffer vdd_buffer en sky130_fd_sc_hd__buf_2
xtx_buffer tx_source 0 0 vdd_buffer vdd_buffer tx_en sky130_fd_sc_hd__buf_2

xdut en tx_en gtx btx grx vdd_drive 0 hurpi_driver

* the macro's wiring on every pin
xwires en tx_en gtx btx grx 0 hurpi_wires

* tx shunt gates and discharge switches
rtx_gate1 gtx tx_gate1 22k
ctx_gate1 tx_gate1 0 1.8p
rtx_gate2 gtx tx_gate2 22k
ctx_gate2 tx_gate2 0 1.8p
rtx_gate3 gtx tx_gate3 22k
ctx_gate3 tx_gate3 0 1.8p
ctx_switch1 gtx 0 0.1p
ctx_switch2 gtx 0 0.1p
ctx_switch3 gtx 0 0.1p

* tx islands
risland1 btx island1 5k
cisland1 island1 0 50p
risland2 btx island2 5k
cisland2 island2 0 50p
risland3 btx island3 5k
cisland3 island3 0 50p

* rx shunt gates
rrx_gate1 grx rx_gate1 45k
crx_gate1 rx_gate1 0 0.9p
rrx_gate2 grx rx_gate2 45k
crx_gate2 rx_gate2 0 0.9p
rrx_gate3 grx rx_gate3 45k
crx_gate3 rx_gate3 0 0.9p

.control
set num_threads=1
save vdd_drive en tx_en gtx grx btx tx_gate1 rx_gate1 island1 i(vdrive)
tran 0.2n 10u 0 1n
meas tran supply find v(vdd_drive) at=0.1u
let half = supply/2
let settled = supply/100

* transmit to receive at 4 us
meas tran to_rx_isolate when v(gtx)=half rise=1 td=4u
meas tran to_rx_release when v(grx)=half fall=1 td=4u
meas tran to_rx_request when v(tx_en)=half fall=1 td=4u
meas tran to_rx_settle when v(rx_gate1)=settled fall=1 td=4u
* receive to transmit at 6 us
meas tran to_tx_isolate when v(grx)=half rise=1 td=6u
meas tran to_tx_release when v(gtx)=half fall=1 td=6u
meas tran to_tx_request when v(tx_en)=half rise=1 td=6u
meas tran to_tx_settle when v(tx_gate1)=settled fall=1 td=6u
meas tran island_1us find v(island1) at=7.001u

* 20 ns glitch on tx_en at 8 us
meas tran glitch_grx_min min v(grx) from=7.9u to=8.6u
meas tran glitch_gtx_final find v(gtx) at=8.6u
meas tran island_retoggle find v(island1) at=8.9u

* idle current from the held modes
meas tran idd_isolate avg i(vdrive) from=0.5u to=1u
meas tran idd_receive avg i(vdrive) from=5.5u to=6u

* mode levels: isolate, transmit, receive, transmit, transmit after the glitch, isolate
let errors = 0
foreach sample 0.9u 3.9u 5.9u 7.9u 8.9u 9.9u
  meas tran gtx_level find v(gtx) at=$sample
  meas tran grx_level find v(grx) at=$sample
  meas tran btx_level find v(btx) at=$sample
  let tx_high = gtx_level gt half
  let rx_high = grx_level gt half
  let island_up = btx_level gt 0.25
  let transmit = ($sample gt 1u) and ($sample lt 9u) and (($sample lt 4u) or ($sample gt 6u))
  let receive = ($sample gt 4u) and ($sample lt 6u)
  let errors = errors + (tx_high eq transmit) + (rx_high eq receive) + (island_up ne transmit)
end

let upper = v(gtx)*(v(gtx) ge v(grx)) + v(grx)*(v(grx) gt v(gtx))
let upper_min = vecmin(upper)

let gap_tx_to_rx_ns = 1e9*(to_rx_release-to_rx_isolate)
echo "gap_tx_to_rx_ns = $&gap_tx_to_rx_ns"
let gap_rx_to_tx_ns = 1e9*(to_tx_release-to_tx_isolate)
echo "gap_rx_to_tx_ns = $&gap_rx_to_tx_ns"
let bbm_gap_ns = gap_tx_to_rx_ns
if gap_rx_to_tx_ns lt bbm_gap_ns
  let bbm_gap_ns = gap_rx_to_tx_ns
end
echo "bbm_gap_ns = $&bbm_gap_ns"
let release_rx_ns = 1e9*(to_rx_release-to_rx_request)
echo "release_rx_ns = $&release_rx_ns"
let release_tx_ns = 1e9*(to_tx_release-to_tx_request)
echo "release_tx_ns = $&release_tx_ns"
let isolate_tx_ns = 1e9*(to_rx_isolate-to_rx_request)
echo "isolate_tx_ns = $&isolate_tx_ns"
let isolate_rx_ns = 1e9*(to_tx_isolate-to_tx_request)
echo "isolate_rx_ns = $&isolate_rx_ns"
let settle_rx_ns = 1e9*(to_rx_settle-to_rx_request)
echo "settle_rx_ns = $&settle_rx_ns"
let settle_tx_ns = 1e9*(to_tx_settle-to_tx_request)
echo "settle_tx_ns = $&settle_tx_ns"
echo "mode_errors = $&errors"
echo "upper_gate_min_v = $&upper_min"
echo "glitch_grx_min_v = $&glitch_grx_min"
echo "glitch_gtx_final_v = $&glitch_gtx_final"
echo "island_1us_v = $&island_1us"
echo "island_retoggle_v = $&island_retoggle"
let idd_isolate_ua = -1e6*idd_isolate
echo "idd_isolate_ua = $&idd_isolate_ua"
let idd_receive_ua = -1e6*idd_receive
echo "idd_receive_ua = $&idd_receive_ua"

* transmit held from its operating point
alterparam tx_hold=1
reset
save btx i(vdrive)
tran 1n 2u
meas tran voff find v(btx) at=2u
meas tran voff_before find v(btx) at=1u
meas tran idd_transmit avg i(vdrive) from=1u to=2u
echo "voff_v = $&voff"
let voff_mv_per_us = 1e3*(voff - voff_before)
echo "voff_mv_per_us = $&voff_mv_per_us"
let idd_transmit_ua = -1e6*idd_transmit
echo "idd_transmit_ua = $&idd_transmit_ua"
.endc
.end

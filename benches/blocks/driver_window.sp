hurpi_driver mode change called off within a permit fall
.include $ROOT/cells/hurpi_driver.spice
.include $ROOT/cells/hurpi_tx_shunt.spice
.include $ROOT/cells/hurpi_rx_shunt.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* tx_en leaves transmit at 1 us for tx_window and returns, enters receive at 6 us, and leaves it at 7.5 us
* for rx_window
.param tx_window=600n
.param rx_window=600n

vdrive vdd_drive 0 {vdd}
vbuffer vdd_buffer 0 {vdd}

* pins driven by kit buffers
ven en_source 0 {vdd}
vtx tx_source 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 {1u+tx_window} 0 {1.001u+tx_window} {vdd}
+ 6u {vdd} 6.001u 0 7.5u 0 7.501u {vdd} {7.5u+rx_window} {vdd} {7.501u+rx_window} 0)
xen_buffer en_source 0 0 vdd_buffer vdd_buffer en sky130_fd_sc_hd__buf_2
xtx_buffer tx_source 0 0 vdd_buffer vdd_buffer tx_en sky130_fd_sc_hd__buf_2

xdut en tx_en gtx btx grx vdd_drive 0 hurpi_driver

* wire load on every pin
cwire_en en 0 100f
cwire_tx tx_en 0 100f
cwire_gtx gtx 0 100f
cwire_btx btx 0 100f
cwire_grx grx 0 100f

* the core's shunt units, each rf node returned to ground through 50 ohm
xs_t1a txm gtx btx vdd_drive 0 t1a_body1 t1a_body2 t1a_well hurpi_tx_shunt
xs_t1b txm gtx btx vdd_drive 0 t1b_body1 t1b_body2 t1b_well hurpi_tx_shunt
xs_t2 txp gtx btx vdd_drive 0 t2_body1 t2_body2 t2_well hurpi_tx_shunt
xs_r1a rxm grx vdd_drive 0 r1a_body r1a_well hurpi_rx_shunt
xs_r1b rxm grx vdd_drive 0 r1b_body r1b_well hurpi_rx_shunt
xs_r2 rxp grx vdd_drive 0 r2_body r2_well hurpi_rx_shunt
rtxm txm 0 50
rtxp txp 0 50
rrxm rxm 0 50
rrxp rxp 0 50

.control
set num_threads=1
save vdd_drive tx_en gtx grx btx txm xdut.island_ground xdut.tx_permit xdut.rx_permit xdut.tx_isolate
+ xdut.rx_isolate xs_t2.s2 xs_t2.mid xs_t2.d1 xs_t2.gate1 xs_r2.gate

* full windows first, to find when the islands are grounded and released, and the normal case
tran 0.1n 9u 0 0.1n
meas tran supply find v(vdd_drive) at=0.5u
let half = supply/2
meas tran tx_leave when v(tx_en)=half fall=1 td=0.9u
meas tran ground when v(xdut.island_ground)=half rise=1 td=0.9u
meas tran tx_permit_fall when v(xdut.tx_permit)=half fall=1 td=0.9u
meas tran rx_leave when v(tx_en)=half rise=1 td=7.4u
meas tran release when v(xdut.island_ground)=half fall=1 td=7.4u
meas tran rx_permit_fall when v(xdut.rx_permit)=half fall=1 td=7.4u
meas tran s2_start find v(xs_t2.s2) at=0.95u
meas tran s2_before find v(xs_t2.s2) at=0.85u
meas tran d1_start find v(xs_t2.d1) at=0.95u
meas tran mid_start find v(xs_t2.mid) at=0.95u
meas tran normal_s2_at_release find v(xs_t2.s2) when v(xdut.tx_isolate)=half fall=1 td=1.5u
meas tran normal_rf_max max v(txm) from=7.4u to=9u
meas tran normal_rf_min min v(txm) from=7.4u to=9u
meas tran normal_back when v(tx_en)=half rise=1 td=1.001u
let d1_band = d1_start - 0.05
let mid_band = mid_start - 0.05
let s2_band = s2_start - 0.05
meas tran d1_ready when v(xs_t2.d1)=$&d1_band cross=last from=1u to=5.9u
meas tran mid_ready when v(xs_t2.mid)=$&mid_band cross=last from=1u to=5.9u
meas tran s2_ready when v(xs_t2.s2)=$&s2_band cross=last from=1u to=5.9u
let ready = d1_ready*(d1_ready ge mid_ready) + mid_ready*(mid_ready gt d1_ready)
let ready = ready*(ready ge s2_ready) + s2_ready*(s2_ready gt ready)
let normal_ready_us = 1e6*(ready - normal_back)
echo "normal_ready_us = $&normal_ready_us"
let ground_ns = 1e9*(ground - tx_leave)
let release_ns = 1e9*(release - rx_leave)
let tx_permit_fall_ns = 1e9*(tx_permit_fall - ground)
let rx_permit_fall_ns = 1e9*(rx_permit_fall - release)
let s2_start_mv_per_us = 1e4*(s2_start - s2_before)
echo "ground_ns = $&ground_ns"
echo "release_ns = $&release_ns"
echo "tx_permit_fall_ns = $&tx_permit_fall_ns"
echo "rx_permit_fall_ns = $&rx_permit_fall_ns"
echo "s2_start_v = $&s2_start"
echo "s2_start_mv_per_us = $&s2_start_mv_per_us"
echo "d1_start_v = $&d1_start"
echo "normal_s2_at_release_v = $&normal_s2_at_release"
let above = abs(normal_rf_max)
let below = abs(normal_rf_min)
let normal_rf_mv = 1e3*(above*(above ge below) + below*(below gt above))
echo "normal_rf_mv = $&normal_rf_mv"

* the pins return at nine tenths of the permit's fall after the islands move, the longest exposure
* that still finds the permit up
let tx_window = ground - tx_leave + 0.9*(tx_permit_fall - ground)
let rx_window = release - rx_leave + 0.9*(rx_permit_fall - release)
alterparam tx_window = $&tx_window
alterparam rx_window = $&rx_window
reset
save vdd_drive tx_en gtx grx btx txm xdut.island_ground xdut.tx_permit xdut.rx_permit xdut.tx_isolate
+ xdut.rx_isolate xs_t2.s2 xs_t2.mid xs_t2.d1 xs_t2.gate1 xs_r2.gate
tran 0.1n 9u 0 0.1n
let half = v(vdd_drive)[0]/2

* transmit left and resumed
meas tran tx_back when v(tx_en)=half rise=1 td=1.001u
meas tran tx_grounded when v(xdut.island_ground)=half rise=1 td=0.9u
meas tran tx_ungrounded when v(xdut.island_ground)=half fall=1 td=0.9u
meas tran tx_permit_at_back find v(xdut.tx_permit) when v(tx_en)=half rise=1 td=1.001u
meas tran tx_release when v(xdut.tx_isolate)=half fall=1 td=1.001u
meas tran s2_at_release find v(xs_t2.s2) when v(xdut.tx_isolate)=half fall=1 td=1.001u
meas tran gate_at_release find v(xs_t2.gate1) when v(xdut.tx_isolate)=half fall=1 td=1.001u
meas tran s2_min min v(xs_t2.s2) from=0.95u to=5.9u
meas tran mid_min min v(xs_t2.mid) from=0.95u to=5.9u
meas tran d1_min min v(xs_t2.d1) from=0.95u to=5.9u
let s2_100ns = tx_release + 100n
meas tran s2_after find v(xs_t2.s2) at=$&s2_100ns
let tx_grounded_ns = 1e9*(tx_ungrounded - tx_grounded)
let tx_release_after_back_ns = 1e9*(tx_release - tx_back)
echo "tx_grounded_ns = $&tx_grounded_ns"
echo "tx_permit_at_back_v = $&tx_permit_at_back"
echo "tx_release_after_back_ns = $&tx_release_after_back_ns"
echo "gate_at_release_v = $&gate_at_release"
echo "s2_at_release_v = $&s2_at_release"
echo "s2_min_v = $&s2_min"
echo "s2_100ns_after_release_v = $&s2_after"
echo "mid_min_v = $&mid_min"
echo "d1_min_v = $&d1_min"

* islands back within 50 mV of their transmit operating point, from the tx_en return
meas tran d1_start find v(xs_t2.d1) at=0.95u
meas tran mid_start find v(xs_t2.mid) at=0.95u
meas tran s2_start find v(xs_t2.s2) at=0.95u
let d1_band = d1_start - 0.05
let mid_band = mid_start - 0.05
let s2_band = s2_start - 0.05
meas tran d1_ready when v(xs_t2.d1)=$&d1_band cross=last from=1u to=5.9u
meas tran mid_ready when v(xs_t2.mid)=$&mid_band cross=last from=1u to=5.9u
meas tran s2_ready when v(xs_t2.s2)=$&s2_band cross=last from=1u to=5.9u
meas tran d1_end find v(xs_t2.d1) at=5.9u
meas tran island_max max v(xs_t2.d1) from=1.2u to=5.9u
let ready = d1_ready*(d1_ready ge mid_ready) + mid_ready*(mid_ready gt d1_ready)
let ready = ready*(ready ge s2_ready) + s2_ready*(s2_ready gt ready)
let window_ready_us = 1e6*(ready - tx_back)
let d1_end_error_mv = 1e3*(d1_end - d1_start)
let d1_overshoot_mv = 1e3*(island_max - d1_start)
echo "window_ready_us = $&window_ready_us"
echo "d1_end_error_mv = $&d1_end_error_mv"
echo "d1_overshoot_mv = $&d1_overshoot_mv"

* receive left and resumed
meas tran rx_back when v(tx_en)=half fall=1 td=7.501u
meas tran rx_released when v(xdut.island_ground)=half fall=1 td=7.4u
meas tran rx_regrounded when v(xdut.island_ground)=half rise=1 td=7.4u
meas tran rx_permit_at_back find v(xdut.rx_permit) when v(tx_en)=half fall=1 td=7.501u
meas tran rx_release when v(xdut.rx_isolate)=half fall=1 td=7.501u
meas tran s2_max max v(xs_t2.s2) from=7.4u to=9u
meas tran d1_max max v(xs_t2.d1) from=7.4u to=9u
meas tran rf_max max v(txm) from=7.4u to=9u
meas tran rf_min min v(txm) from=7.4u to=9u
meas tran rx_gate_at_release find v(xs_r2.gate) when v(xdut.rx_isolate)=half fall=1 td=7.501u
let rx_released_ns = 1e9*(rx_regrounded - rx_released)
let rx_release_after_back_ns = 1e9*(rx_release - rx_back)
let above = abs(rf_max)
let below = abs(rf_min)
let rf_mv = 1e3*(above*(above ge below) + below*(below gt above))
echo "rx_released_ns = $&rx_released_ns"
echo "rx_permit_at_back_v = $&rx_permit_at_back"
echo "rx_release_after_back_ns = $&rx_release_after_back_ns"
echo "rx_gate_at_release_v = $&rx_gate_at_release"
echo "s2_max_v = $&s2_max"
echo "d1_max_v = $&d1_max"
echo "rf_mv = $&rf_mv"
.endc
.end

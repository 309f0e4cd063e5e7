hurpi idd: static supply current in each mode, charge per entry into transmit, current at 14 dbm
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

.param tone = 2.45e9

* mode pins
* tx_en = start + entry*edge, so entry = 1 steps from receive into transmit at 100 ns
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
venable enable 0 1
ben en_in 0 v = v(vlogic)*v(enable)
vstart start 0 0
ventry entry 0 0
vedge edge 0 pwl(0 0 100n 0 101n 1)
btx_en tx_en_in 0 v = v(vlogic)*(v(start) + v(entry)*v(edge))
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* power amplifier, off until the 14 dbm runs, with a 5 ns ramp at the start or at 1.1 us
vramp ramp 0 pwl(0 0 5n 1)
vlate_ramp late_ramp 0 pwl(0 0 1.1u 0 1.105u 1)
vlate late 0 0
vpa_level pa_level 0 0
bpa pa 0 v = v(pa_level)*(v(ramp)*(1 - v(late)) + v(late_ramp)*v(late))*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1
save i(vdd) v(ant) v(xdut.xcore.xs_t1a_d1)

* every static run starts at the mode's operating point, where the islands have settled
* isolate
alter @venable[dc] = 0
tran 1n 1u
meas tran current avg i(vdd) from=0.5u to=1u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=0.5u to=0.75u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=0.75u to=1u
let idd_isolate_ua = -current*1e6
let idd_isolate_island_v = island_late
let idd_isolate_island_v_per_us = (island_late - island_early)*4
echo "idd_isolate_ua = $&idd_isolate_ua"
echo "idd_isolate_island_v = $&idd_isolate_island_v"
echo "idd_isolate_island_v_per_us = $&idd_isolate_island_v_per_us"

* receive
alter @venable[dc] = 1
tran 1n 1u
meas tran current avg i(vdd) from=0.5u to=1u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=0.5u to=0.75u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=0.75u to=1u
meas tran line_dc avg v(ant) from=0.5u to=1u
let idd_receive_ua = -current*1e6
let idd_receive_island_v = island_late
let idd_receive_island_v_per_us = (island_late - island_early)*4
let line_dc_mv = line_dc*1e3
echo "idd_receive_ua = $&idd_receive_ua"
echo "idd_receive_island_v = $&idd_receive_island_v"
echo "idd_receive_island_v_per_us = $&idd_receive_island_v_per_us"
echo "line_dc_mv = $&line_dc_mv"
set receive_ua = $&idd_receive_ua

* transmit
alter @vstart[dc] = 1
tran 1n 1u
meas tran current avg i(vdd) from=0.5u to=1u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=0.5u to=0.75u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=0.75u to=1u
set transmit_static = $&current
let idd_transmit_ua = -current*1e6
let idd_transmit_island_v = island_late
let idd_transmit_island_v_per_us = (island_late - island_early)*4
echo "idd_transmit_ua = $&idd_transmit_ua"
echo "idd_transmit_island_v = $&idd_transmit_island_v"
echo "idd_transmit_island_v_per_us = $&idd_transmit_island_v_per_us"

let idd_ua = idd_transmit_ua
if $receive_ua gt idd_ua
  let idd_ua = $receive_ua
end
echo "idd_ua = $&idd_ua"

* transmit at 14 dbm from the transmit operating point
let source = sqrt(0.4*10^(14/10))
set amplitude = $&source
alter @vpa_level[dc] = $amplitude
tran 10p 0.6u 0 20p
meas tran current_early avg i(vdd) from=0.4u to=0.5u
meas tran current_late avg i(vdd) from=0.5u to=0.6u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=0.4u to=0.5u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=0.5u to=0.6u
let idd_tx_14dbm_ua = -current_late*1e6
let idd_tx_14dbm_ua_per_us = -(current_late - current_early)*1e6*10
let idd_tx_14dbm_island_v = island_late
let idd_tx_14dbm_island_v_per_us = (island_late - island_early)*10
echo "idd_tx_14dbm_ua = $&idd_tx_14dbm_ua"
echo "idd_tx_14dbm_ua_per_us = $&idd_tx_14dbm_ua_per_us"
echo "idd_tx_14dbm_island_v = $&idd_tx_14dbm_island_v"
echo "idd_tx_14dbm_island_v_per_us = $&idd_tx_14dbm_island_v_per_us"

* receive into transmit at 100 ns, charge above the static transmit current over 10 us
alter @vpa_level[dc] = 0
alter @vstart[dc] = 0
alter @ventry[dc] = 1
tran 1n 10.1u
meas tran charge integ i(vdd) from=0.1u to=10.1u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=9.1u to=9.6u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=9.6u to=10.1u
let idd_charge_nc = -(charge - $transmit_static*10e-6)*1e9
let idd_charge_island_v = island_late
let idd_charge_island_v_per_us = (island_late - island_early)*2
echo "idd_charge_nc = $&idd_charge_nc"
echo "idd_charge_island_v = $&idd_charge_island_v"
echo "idd_charge_island_v_per_us = $&idd_charge_island_v_per_us"

* receive into transmit at 100 ns and 14 dbm from 1.1 us, a packet on islands still charging
alter @vpa_level[dc] = $amplitude
alter @vlate[dc] = 1
tran 10p 1.5u 0 20p
meas tran current_early avg i(vdd) from=1.2u to=1.3u
meas tran current_late avg i(vdd) from=1.4u to=1.5u
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=1.2u to=1.3u
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=1.4u to=1.5u
let idd_entry_14dbm_ua = -current_late*1e6
let idd_entry_14dbm_ua_per_us = -(current_late - current_early)*1e6*5
let idd_entry_14dbm_island_v = island_late
let idd_entry_14dbm_island_v_per_us = (island_late - island_early)*5
echo "idd_entry_14dbm_ua = $&idd_entry_14dbm_ua"
echo "idd_entry_14dbm_ua_per_us = $&idd_entry_14dbm_ua_per_us"
echo "idd_entry_14dbm_island_v = $&idd_entry_14dbm_island_v"
echo "idd_entry_14dbm_island_v_per_us = $&idd_entry_14dbm_island_v_per_us"
.endc
.end

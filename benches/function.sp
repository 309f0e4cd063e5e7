hurpi function: modes through the pins
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/isolate_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* isolate, transmit, receive, transmit, isolate, 700 ns each
.param tone = 2.45e9
.param source = {sqrt(0.4*pwr(10, 0/10))}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 pwl(0 0 700n 0 701n {vdd} 2800n {vdd} 2801n 0)
vtx_en tx_en_in 0 pwl(0 {vdd} 1400n {vdd} 1401n 0 2100n 0 2101n {vdd})
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* power amplifier bursts at 500 ns into each mode
vpa_env pa_env 0 pwl(0 0
+ 500n 0 505n {source} 535n {source} 540n 0
+ 1200n 0 1205n {source} 1235n {source} 1240n 0
+ 1900n 0 1905n {source} 1935n {source} 1940n 0
+ 2600n 0 2605n {source} 2635n {source} 2640n 0
+ 3300n 0 3305n {source} 3335n {source} 3340n 0)
bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p

* antenna bursts at 600 ns into each mode
vant_env ant_env 0 pwl(0 0
+ 600n 0 605n {source} 635n {source} 640n 0
+ 1300n 0 1305n {source} 1335n {source} 1340n 0
+ 2000n 0 2005n {source} 2035n {source} 2040n 0
+ 2700n 0 2705n {source} 2735n {source} 2740n 0
+ 3400n 0 3405n {source} 3435n {source} 3440n 0)
bant antenna 0 v = v(ant_env)*sin(2*pi*tone*time)
rant antenna ant_out 50
cant ant_out ant 20p

xlna rx vdd 0 lna

.control
set num_threads=1
save v(vdd) v(ant) v(tx) v(rx) v(xdut.xcore.xs_t1a_gate1) v(xdut.xcore.xs_r1a_gate) v(pa) v(antenna)
tran 0.5n 3500n

* burst amplitudes against a matched through, 1 means no loss
let through = 0.3162
.include $ROOT/benches/function_bursts.inc

* both arms released at no instant, read at the near shunts' device gates
let half = 0.5*v(vdd)[0]
let released = (v(xdut.xcore.xs_t1a_gate1) lt half) & (v(xdut.xcore.xs_r1a_gate) lt half)
meas tran overlap max released from=1n to=3500n

* break-before-make gaps at the tx_en edges
meas tran tx_iso when v(xdut.xcore.xs_t1a_gate1)=$&half rise=1 from=1400n
meas tran rx_rel when v(xdut.xcore.xs_r1a_gate)=$&half fall=1 from=1400n
meas tran rx_iso when v(xdut.xcore.xs_r1a_gate)=$&half rise=1 from=2100n
meas tran tx_rel when v(xdut.xcore.xs_t1a_gate1)=$&half fall=1 from=2100n
let gap_to_rx = (rx_rel - tx_iso)*1e9
let gap_to_tx = (tx_rel - rx_iso)*1e9
let gap = gap_to_rx
if gap_to_tx lt gap
  let gap = gap_to_tx
end

* rf line held by its own resistor in receive
meas tran line_dc avg v(ant) from=1800n to=1890n
let line_dc_mv = line_dc*1e3

let routed = (worst_route gt 0.5) & (worst_leak lt 0.1) & (overlap lt 0.5) & (gap gt 0)
echo "routed = $&routed"
echo "bbm_gap_ns = $&gap"
echo "route_loss_db = $&route_loss_db"
echo "leak_db = $&leak_db"
echo "line_dc_mv = $&line_dc_mv"
.endc
.end

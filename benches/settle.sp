hurpi settle: selected path after tx_en edges, against runs held in the target mode
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

.param tone = 2.45e9

* mode pins
* tx_en = |direction - edge|, and switching = 0 holds the target mode from the operating point
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
vdirection direction 0 0
vswitching switching 0 1
vedge edge 0 pwl(0 0 50n 0 51n 1)
btx_en tx_en_in 0 v = v(vlogic)*abs(v(direction) - (1 - v(switching)*(1 - v(edge))))
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* 0 dbm tones with a 5 ns ramp
vramp ramp 0 pwl(0 0 5n 1)
vpa_level pa_level 0 0.632456
vant_level ant_level 0 0
bpa pa 0 v = v(pa_level)*v(ramp)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
bant antenna 0 v = v(ant_level)*v(ramp)*sin(2*pi*tone*time)
rant antenna ant_out 50
cant ant_out ant 20p
xlna rx vdd 0 lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant_out) v(rx) v(xdut.xcore.xs_t1a_d1)

* receive to transmit, pa tone
tran 10p 1250n 0 20p
wrdata settle_tx.txt v(ant_out)
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=1050n to=1150n
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=1150n to=1250n
let settle_tx_island_v = island_late
let settle_tx_island_v_per_us = (island_late - island_early)*10
echo "settle_tx_island_v = $&settle_tx_island_v"
echo "settle_tx_island_v_per_us = $&settle_tx_island_v_per_us"

* transmit held, its reference
alter @vswitching[dc] = 0
tran 10p 300n 0 20p
wrdata settle_tx_reference.txt v(ant_out)
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=100n to=200n
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=200n to=300n
let reference_tx_island_v = island_late
let reference_tx_island_v_per_us = (island_late - island_early)*10
echo "reference_tx_island_v = $&reference_tx_island_v"
echo "reference_tx_island_v_per_us = $&reference_tx_island_v_per_us"

* transmit to receive, antenna tone
alter @vswitching[dc] = 1
alter @vdirection[dc] = 1
alter @vpa_level[dc] = 0
alter @vant_level[dc] = 0.632456
tran 10p 1250n 0 20p
wrdata settle_rx.txt v(rx)
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=1050n to=1150n
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=1150n to=1250n
let settle_rx_island_v = island_late
let settle_rx_island_v_per_us = (island_late - island_early)*10
echo "settle_rx_island_v = $&settle_rx_island_v"
echo "settle_rx_island_v_per_us = $&settle_rx_island_v_per_us"

* receive held, its reference
alter @vswitching[dc] = 0
tran 10p 300n 0 20p
wrdata settle_rx_reference.txt v(rx)
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=100n to=200n
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=200n to=300n
let reference_rx_island_v = island_late
let reference_rx_island_v_per_us = (island_late - island_early)*10
echo "reference_rx_island_v = $&reference_rx_island_v"
echo "reference_rx_island_v_per_us = $&reference_rx_island_v_per_us"
.endc
.end

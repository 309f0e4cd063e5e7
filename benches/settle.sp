hurpi settle: selected path after tx_en edges
.include $ROOT/cells/hurpi.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_core_wires.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* the first run goes from receive to transmit with the power amplifier's tone,
* the second from transmit to receive with the antenna's, each edge at 50 ns
.param tone = 2.45e9

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
vdirection direction 0 0
vedge edge 0 pwl(0 0 50n 0 51n 1)
btx_en tx_en_in 0 v = v(vlogic)*abs(v(direction) - v(edge))
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi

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
save v(ant_out) v(rx)
tran 10p 1050n 0 20p
wrdata settle_tx.txt v(ant_out)

alter @vdirection[dc] = 1
alter @vpa_level[dc] = 0
alter @vant_level[dc] = 0.632456
tran 10p 1050n 0 20p
wrdata settle_rx.txt v(rx)
.endc
.end

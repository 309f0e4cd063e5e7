hurpi p1db: transmit compression, swept power
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

.param tone = 2.45e9

* transmit mode
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
vtx_en tx_en_in 0 {vdd}
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* power amplifier steps, antenna, lna
.include $ROOT/benches/p1db_steps.inc
bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 840n 0 20p
.include $ROOT/benches/p1db_measure.inc
.endc
.end

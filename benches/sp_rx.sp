hurpi sp_rx: s-parameters in receive mode
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* switch, ports 1 ant, 2 tx, 3 rx
xdut ant tx rx tx_en en vdd 0 hurpi_switch
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

* supply and mode pins, receive
vdd vdd 0 {vdd}
ven en_in 0 {vdd}
vtx_en tx_en_in 0 0
xbuf_en en_in 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vdd vdd tx_en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
sp lin 31 2.3e9 2.6e9
.include $ROOT/benches/write_s3p.inc
.endc
.end

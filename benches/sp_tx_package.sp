hurpi sp_tx_package: s-parameters in transmit mode, chip ground 0.5 nh from the antenna's ground
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* package ground: node 0 is the antenna's ground, vss the chip's
lpackage vss 0 0.5n

* switch, ports 1 ant, 2 tx, 3 rx. the pa and the lna are referenced to the chip's vss
xdut ant tx rx tx_en en vdd vss hurpi_switch
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx vss dc 0 ac 1 portnum 2 z0 50
vrx rx vss dc 0 ac 1 portnum 3 z0 50

* supply and mode pins on the chip's vss, transmit
vdd vdd vss {vdd}
ven en_in vss {vdd}
vtx_en tx_en_in vss {vdd}
xbuf_en en_in vss vss vdd vdd en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in vss vss vdd vdd tx_en sky130_fd_sc_hd__buf_2

.control
set num_threads=1
sp lin 31 2.3e9 2.6e9
.include $ROOT/benches/write_s3p.inc
.endc
.end

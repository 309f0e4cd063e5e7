hurpi core_tx_package: drawn core in transmit mode, chip ground 0.5 nh from the antenna's ground
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_inductor.spice

* package ground: node 0 is the antenna's ground, vss the chip's
lpackage vss 0 0.5n

* core with its well junctions and the off-core inductors
xcore ant txm tx rxm rx gtx btx grx vdd vss
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well hurpi_core
xwells t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well vss hurpi_wells
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* ports 1 ant, 2 tx, 3 rx. the pa and the lna are referenced to the chip's vss
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx vss dc 0 ac 1 portnum 2 z0 50
vrx rx vss dc 0 ac 1 portnum 3 z0 50

* transmit: tx shunts off with the island at about 1 v, rx shunts on
vdd vdd vss {vdd}
vgtx gtx vss 0
vbtx btx vss 1.0
vgrx grx vss {vdd}

.control
set num_threads=1
sp lin 31 2.3e9 2.6e9
.include $ROOT/benches/write_s3p.inc
.endc
.end

hurpi core_rx: drawn core in receive mode, s-parameters with ideal ports and mode levels
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_inductor.spice

* core with its well junctions and the off-core inductors
xcore ant txm tx rxm rx gtx btx grx vdd 0
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well hurpi_core
xwells t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well 0 hurpi_wells
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* ports 1 ant, 2 tx, 3 rx
vant ant 0 dc 0 ac 1 portnum 1 z0 50
vtx tx 0 dc 0 ac 1 portnum 2 z0 50
vrx rx 0 dc 0 ac 1 portnum 3 z0 50

* receive: tx shunts on at the gate divider's top with the island grounded, rx shunts off
vdd vdd 0 {vdd}
vgtx gtx 0 {0.97*vdd}
vbtx btx 0 0
vgrx grx 0 0

.control
set num_threads=1
sp lin 31 2.3e9 2.6e9
.include $ROOT/benches/write_s3p.inc
.endc
.end

.subckt hurpi_switch ant tx rx tx_en en vdd vss

* mode driver
xdriver en tx_en gtx btx grx vdd vss hurpi_driver

* shunt core
xcore ant txm tx rxm rx gtx btx grx vdd vss
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well r1a_body r1a_well r1b_body r1b_well r2_body r2_well hurpi_core

* well junctions of the core
xwells t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well r1a_body r1a_well r1b_body r1b_well r2_body r2_well vss hurpi_wells

* off-core inductors
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* driver wire loads, the core's wiring comes from its extraction
xwires en tx_en gtx btx grx vss hurpi_wires
.ends hurpi_switch

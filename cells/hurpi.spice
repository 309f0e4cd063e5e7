.subckt hurpi ant txm txp rxm rxp en tx_en vdd vss

* mode driver
xdriver en tx_en gtx btx grx vdd vss hurpi_driver

* shunt core, its body and well nets stay inside the macro
xcore ant txm txp rxm rxp gtx btx grx vdd vss
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well hurpi_core
.ends hurpi

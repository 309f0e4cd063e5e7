.subckt hurpi ant tx rx tx_en en vdd vss

* mode driver
xdriver en tx_en gtx btx grx vdd vss hurpi_driver

* shunt core
xcore ant txm tx rxm rx gtx btx grx vdd vss hurpi_core

* off-core inductors
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* wire loads
xcorewires ant txm tx rxm rx gtx btx grx vss hurpi_core_wires
xwires en tx_en gtx btx grx vss hurpi_wires
.ends hurpi

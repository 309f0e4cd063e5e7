.subckt hurpi_wires en tx_en gtx btx grx vss

* pins to the driver
c_en en vss 50f
c_tx_en tx_en vss 50f

* driver to core runs
c_gtx gtx vss 100f
c_btx btx vss 100f
c_grx grx vss 100f
.ends hurpi_wires

* hurpi_driver, extracted by Magic
.subckt hurpi_driver en tx_en gtx btx grx vdd vss
C0 en vss 2e-15
C1 tx_en vss 3e-15
C2 gtx vss 30e-15
C3 btx vss 20e-15
.ends hurpi_driver

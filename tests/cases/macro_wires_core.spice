* hurpi_core, extracted by Magic
.subckt hurpi_core ant txm txp rxm rxp gtx btx grx vdd vss
C0 gtx vss 100e-15
C1 btx vss 100e-15
C2 grx vss 60e-15
.ends hurpi_core

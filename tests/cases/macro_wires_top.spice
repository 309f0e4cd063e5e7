* hurpi, extracted by Magic
.subckt hurpi ant txm txp rxm rxp en tx_en vdd vss
C0 en vss 12e-15
C1 tx_en vss 10e-15
C2 gtx vss 150e-15
C3 gtx btx 20e-15
C4 btx__2 vss 130e-15
C5 grx__1 vss 0.1p
C6 grx__1 grx__2 5f
.ends hurpi

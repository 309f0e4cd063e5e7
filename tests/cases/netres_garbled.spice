* a resistor value that is not a number
.subckt shunt rf vss
Rw0 vss vss__t1 0.5O
X0 rf gate vss__t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends shunt

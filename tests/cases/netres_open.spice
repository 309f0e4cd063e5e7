* a source whose only way to vss is an open of 2e14 ohm
.subckt shunt rf vss
Rw0 vss vss__t1 0.5
Rw1 vss__t1 vss__t2 2e14
Rw2 rf rf__t0 0.2
X0 rf__t0 gate vss__t1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X1 rf__t0 gate vss__t2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
.ends shunt

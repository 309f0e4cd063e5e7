* as netres_return, listed the other way round, with the source now the far one: 10 ohm direct in
* parallel with 1 + 4 ohm to the plate, 3.333 ohm, and 3 ohm past the 1 ohm node to the source, 3.933 ohm
.subckt shunt rf vss
C0 vss__t2 0 1f
X1 inner vss__t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X0 rf__t3 gate vss__t1 vss
+ sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
Rw3 vss__n1 vss__t2 4
Rw2 vss__t2 vss 10
Rw1 vss__t1 vss__n1 3
Rw0 vss__n1 vss 1
.ends shunt

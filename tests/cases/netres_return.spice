* vss return of two shunts: the mim plate is 10 ohm direct in parallel with 1 + 4 ohm, 3.333 ohm,
* the source 2 ohm past the 1 ohm node that the parallel path also feeds, 2.933 ohm
.subckt shunt rf vss
Rw0 vss vss__n1 1
Rw1 vss__n1 vss__t1 2
Rw2 vss vss__t2 10
Rw3 vss__n1 vss__t2 4
Rw4 rf rf__t3 0.5
* an open of the kind that magic writes
Rw5 vss__t2 vss__n1 3.1e14
X0 rf__t3 gate vss__t1 vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X1 inner vss__t2 sky130_fd_pr__cap_mim_m3_1 l=10 w=10
* a body tie far out on an unconnected piece carries no current
X2 inner bias vss__t9 sky130_fd_pr__res_high_po_0p35 l=20
C0 vss__t2 0 1f
.ends shunt

* a capacitance-only extraction, which has no resistance to read
.subckt shunt rf vss
X0 rf gate vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
C0 rf vss 10f
.ends shunt

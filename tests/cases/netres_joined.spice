* vss drawn in two labelled pieces that the level above joins: each island reaches its own label,
* 0.25 ohm on the left and 0.75 ohm on the right, and no resistor runs between them
.subckt core ant vss
Rw0 vss vss__label1xt0 0.25
Rw1 vss vss__label2xt0 0.75
Rw2 ant ant__label0xt0 0.1
Rw3 ant ant__label0xt1 0.1
X0 ant__label0xt0 vss__label1xt0 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X1 ant__label0xt1 vss__label2xt0 sky130_fd_pr__cap_mim_m3_1 l=20 w=20
.ends core

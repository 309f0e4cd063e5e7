.subckt hurpi_tx_shunt rf g b vdd vss body1 body2 well

* dc blocks, 32.7 pf each, 2.0 ohm at 2.45 ghz
xtop1 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop2 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop3 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop4 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop5 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop6 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop7 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop8 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop9 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop10 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop11 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop12 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop13 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop14 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop15 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop16 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop17 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xtop18 rf d1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot1 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot3 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot4 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot5 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot6 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot7 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot8 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot9 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot10 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot11 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot12 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot13 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot14 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot15 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot16 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot17 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xbot18 s2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* stack
* 1.1 ohm each at tt from 765 ohm um
* 6.8 um fingers, each strip's metal-1 strap about 1.2 ohm, 0.05 ohm per device with 50 in parallel
xm1 d1 gate1 mid body1 sky130_fd_pr__nfet_01v8 w=680 l=0.15 nf=100
+ ad=112.2 as=114.4 pd=713 ps=727.3
xm2 mid gate2 s2 body2 sky130_fd_pr__nfet_01v8 w=680 l=0.15 nf=100
+ ad=114.4 as=112.2 pd=727.3 ps=713

* feed-forward
xff1 rf gate1 sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2
xff2 rf mid sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
* keeps the upper body junctions reverse-biased at the swing peaks
xffb rf body1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* gate and body networks
* 18 kohm, 12.2 mohm um
xrg1 g gate1 vss sky130_fd_pr__res_high_po w=0.69 l=37
xrg2 g gate2 vss sky130_fd_pr__res_high_po w=0.69 l=37
xrb1 body1 vss vss sky130_fd_pr__res_high_po w=0.69 l=37
xrb2 body2 vss vss sky130_fd_pr__res_high_po w=0.69 l=37

* island bias
* 60 kohm, d1 carries the full swing
xrd1 b d1 vss sky130_fd_pr__res_high_po w=0.35 l=59
* 40 kohm
xrmid b mid vss sky130_fd_pr__res_high_po w=0.35 l=39
* 1 kohm
xrs2 b s2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5

* island discharge
* s2 is tied to btx rather than vss, so the islands fall only when the driver grounds btx
* after the gates are up, and they charge through the conducting stack before the release
xdis s2 g b vss sky130_fd_pr__nfet_01v8 w=36 l=0.15 nf=6
+ ad=5.22 as=6.96 pd=37.74 ps=50.32

* deep n-well, its junctions are in hurpi_wells
* 100 kohm
xrw vdd well vss sky130_fd_pr__res_high_po w=0.35 l=99

.ends hurpi_tx_shunt

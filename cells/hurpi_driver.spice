.subckt hurpi_driver_inverter in out vdd vss wn=0.42 wp=0.84
* l = 0.18 throughout, except the island diodes, because l = 0.15 leaks about 1 ua in total at ff_hot
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.18 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.18 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends hurpi_driver_inverter

.subckt hurpi_driver_nand3 a b c out vdd vss
xna out a na vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb na b nb vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc nb c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.18 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hurpi_driver_nand3

.subckt hurpi_driver_nor2 a b out vdd vss
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa pa a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb out b pa vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends hurpi_driver_nor2

.subckt hurpi_driver_schmitt in out vdd vss
xn1 lower in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out in lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 vdd out lower vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 upper in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out in upper vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 vss out upper vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends hurpi_driver_schmitt

* the permit rises a fixed delay after its input rises and falls as soon as the input falls
.subckt hurpi_driver_permit other permit vdd vss length=100 side=22
xsense other other_low vdd vss hurpi_driver_inverter
xcharge charge other_low vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xreset ramp other_low vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xres charge ramp vss sky130_fd_pr__res_high_po w=0.35 l={length}
xcap ramp vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}
xtrigger ramp blocked vdd vss hurpi_driver_schmitt
xout blocked permit vdd vss hurpi_driver_inverter
.ends hurpi_driver_permit

.subckt hurpi_driver en tx_en gtx btx grx vdd vss

* decode
xselect tx_en rx_select vdd vss hurpi_driver_inverter

* tx arm gate
xtx_gate en tx_en tx_permit tx_isolate vdd vss hurpi_driver_nand3
xtx_predrive tx_isolate tx_isolate_b vdd vss hurpi_driver_inverter wn=1 wp=2
xtx_drive tx_isolate_b gtx vdd vss hurpi_driver_inverter wn=4 wp=8

* rx arm gate
xrx_gate en rx_select rx_permit rx_isolate vdd vss hurpi_driver_nand3
xrx_predrive rx_isolate rx_isolate_b vdd vss hurpi_driver_inverter wn=1 wp=2
xrx_drive rx_isolate_b grx vdd vss hurpi_driver_inverter wn=3 wp=6

* cross-coupled release, 100 kohm and 1 pf for 3 tau of the 40 ns gate networks
xtx_permit grx tx_permit vdd vss hurpi_driver_permit
xrx_permit gtx rx_permit vdd vss hurpi_driver_permit

* tx island bias
xisland_predrive tx_isolate_b island_clear vdd vss hurpi_driver_inverter wn=1 wp=2
xisland_switch island_top island_clear vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 ad=2.32 as=2.32 pd=16.6 ps=16.6
* wide short diodes: about 0.4 v each at the pull-down current
xupper_diode island_mid island_mid island_top vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xlower_diode btx btx island_mid vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xisland_ground btx island_clear vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58

* island boost
* the diodes alone leave the islands 0.3 v short after 1 us, so a follower from vdd
* drives btx for the first 0.5 us. it settles near vdd - vt, just under v_off at tt.
* 300 kohm and 1.8 pf, 2 tau of the 250 ns islands
xboost_timer tx_isolate_b boost_done vdd vss hurpi_driver_permit length=300 side=30
xboost_gate island_clear boost_done boost vdd vss hurpi_driver_nor2
xboost vdd boost btx vss sky130_fd_pr__nfet_01v8 w=20 l=0.18 ad=5.8 as=5.8 pd=40.6 ps=40.6

* v_off pull-down, 80 um of diode-connected channel for about 75 na
xsink1 btx btx sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink2 sink1 btx sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink3 sink2 btx sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink4 sink3 btx sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink5 sink4 btx sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink6 sink5 btx sink6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink7 sink6 btx sink7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsink8 sink7 btx vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends hurpi_driver

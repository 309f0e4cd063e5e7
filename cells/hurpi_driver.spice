.subckt hurpi_driver_inverter in out vdd vss wn=0.42 wp=0.84
* l = 0.18 throughout, because l = 0.15 leaks about 1 ua in total at ff_hot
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
* antenna diode for the trigger's gates, reverse biased because the ramp stays at or above 0 v
xantenna vss ramp sky130_fd_pr__diode_pw2nd_05v5 area=0.64 perim=3.2
xtrigger ramp blocked vdd vss hurpi_driver_schmitt
xout blocked permit vdd vss hurpi_driver_inverter
.ends hurpi_driver_permit

.subckt hurpi_driver en tx_en gtx btx grx vdd vss

* decode
xselect tx_en rx_select vdd vss hurpi_driver_inverter

* tx arm gate
xtx_gate en tx_en tx_permit tx_isolate vdd vss hurpi_driver_nand3
xtx_predrive tx_isolate tx_isolate_b vdd vss hurpi_driver_inverter wn=1 wp=2
xtx_drive tx_isolate_b gtx gate_top vss hurpi_driver_inverter wn=4 wp=8

* tx gate level
* the tx stack gates sit at 0.97 vdd when on. with the tx port driven, the far stack's
* gate-to-channel peak is the gate level plus half its drain-to-source swing, about 40 mv at 14 dbm.
* a 16 mohm divider holds the level in every mode, 0.11 ua at tt, and a 114 kohm divider of the
* same ratio charges the gates for about 1 us after each isolate. its lower resistor is trimmed
* for the switches, so that both levels agree within 1 mv
xgate_timer tx_isolate gate_done vdd vss hurpi_driver_permit length=1000
xgate_strong_gate tx_isolate_b gate_done gate_strong vdd vss hurpi_driver_nor2
xgate_strong_sense gate_strong gate_strong_b vdd vss hurpi_driver_inverter
xgate_hold_upper vdd gate_top vss sky130_fd_pr__res_high_po w=0.35 l=480
xgate_hold_lower gate_top vss vss sky130_fd_pr__res_high_po w=0.35 l=15520
xgate_strong_switch gate_strong_top gate_strong_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=21.2 ps=40.6
xgate_strong_upper gate_strong_top gate_top vss sky130_fd_pr__res_high_po w=0.69 l=5.3
xgate_strong_lower gate_top gate_strong_bottom vss sky130_fd_pr__res_high_po w=0.69 l=220
xgate_strong_return gate_strong_bottom gate_strong vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rx arm gate
xrx_gate en rx_select rx_permit rx_isolate vdd vss hurpi_driver_nand3
xrx_predrive rx_isolate rx_isolate_b vdd vss hurpi_driver_inverter wn=1 wp=2
xrx_drive rx_isolate_b grx vdd vss hurpi_driver_inverter wn=3 wp=6

* cross-coupled release
* 100 kohm and 1 pf permits for 3 tau of the 40 ns gate networks. the tx permit is 250 kohm
* because the islands charge through the still conducting stacks before the tx release.
xgrx_sense grx grx_b vdd vss hurpi_driver_inverter
xtx_ready grx_b island_ground tx_ready vdd vss hurpi_driver_nor2
xtx_permit tx_ready tx_permit vdd vss hurpi_driver_permit length=250
xrx_permit island_ground rx_permit vdd vss hurpi_driver_permit

* island sequence
* btx is grounded only once gtx has been high for a permit delay, so the stack gates are up
* before the island sources fall, and a tx_en glitch shorter than that leaves the islands alone.
* the rx release then waits another delay, so the islands fall while the rx shunts are still on
xground_permit gtx ground_permit vdd vss hurpi_driver_permit
* the charge starts once the rx shunt gates are up, because only the on rx shunts hold the
* rf line at 0 v dc while the d1 islands move
xcharge_permit grx charge_permit vdd vss hurpi_driver_permit
xcharge_gate en tx_en charge_permit charge_b vdd vss hurpi_driver_nand3
xisland_gate ground_permit charge_b vdd island_on vdd vss hurpi_driver_nand3
xisland_sense island_on island_ground vdd vss hurpi_driver_inverter
* the strong string runs from the request until about 2 us after the release,
* long enough for the d1 islands to finish through their 60 kohm
xstrong_timer tx_isolate_b strong_done vdd vss hurpi_driver_permit length=1000 side=30
xstrong_gate island_ground strong_done strong vdd vss hurpi_driver_nor2
xstrong_sense strong strong_b vdd vss hurpi_driver_inverter

* v_off string
* the nfet and pfet drops cancel to first order, so v_off stays near 0.56 vdd over process and
* temperature. the upper diode and the source follower both sit at v_off, so their body effect
* matches, and lvt devices leave them headroom at 1.62 v and -40 c.
* the strong resistors raise the string to tens of microamperes, their ratio trimmed so that
* the strong and the hold levels agree within about 20 mv
* hold string, 3.0 and 4.0 mohm for 0.15 ua at tt
xhold_switch hold_top island_ground vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_upper hold_top upper vss sky130_fd_pr__res_high_po w=0.35 l=3000
* strong string, 3.2 and 3.9 kohm, the 10 um switches small against them
xstrong_switch strong_top strong_b vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6
xstrong_upper strong_top upper vss sky130_fd_pr__res_high_po w=0.69 l=6.5
* diodes twice their followers' width, wide for headroom at the strong current
xupper_diode upper upper center vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.18 nf=12 ad=17.4 as=18.56 pd=128.9 ps=137.8
xlower_diode lower lower center center sky130_fd_pr__pfet_01v8 w=20 l=0.18 nf=2 ad=2.9 as=5.8 pd=21.2 ps=40.6
xhold_lower lower vss vss sky130_fd_pr__res_high_po w=0.35 l=4000
xstrong_lower lower strong_bottom vss sky130_fd_pr__res_high_po w=0.69 l=8
xstrong_return strong_bottom strong vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
* long, so that its leakage stays off the hold string
xupper_clear upper island_ground vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* btx followers, half the diodes' width
xsource vdd upper btx vss sky130_fd_pr__nfet_01v8_lvt w=60 l=0.18 nf=6 ad=8.7 as=11.6 pd=64.4 ps=85.9
xsink vss lower btx btx sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.6 ps=20.6

* island ground
* 32 um, so that 196 pf of islands are down to a few millivolts within the rx permit delay
xisland_ground btx island_ground vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.18 nf=4 ad=4.64 as=6.96 pd=37.2 ps=55.7
.ends hurpi_driver

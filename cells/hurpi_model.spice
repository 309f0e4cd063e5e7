* eighteen 30 um squares, 32.7 pf, as each dc block of hurpi_tx_shunt
.subckt hurpi_model_dc_block a b
x1 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x2 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x3 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x4 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x5 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x6 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x7 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x8 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x9 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x10 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x11 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x12 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x13 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x14 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x15 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x16 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x17 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
x18 a b sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends hurpi_model_dc_block

* lower dc block with the island's 1 kohm feed from btx, which also gives the element its dc return
.subckt hurpi_model_tx_lower s2 b vss
xblock s2 vss hurpi_model_dc_block
xrs2 b s2 vss sky130_fd_pr__res_high_po w=2.85 l=7.5
.ends hurpi_model_tx_lower

* tx stack between its dc blocks. the blocks stay kit mims beside the element, because they follow the
* mim corner as every other mim does, and their 4 ohm of on-state reactance folded into a parallel
* element would read as about 9 ohm of ron
.subckt hurpi_model_tx_unit rf g b vss ron=1e15 con=0 coff=0 rp=1e15 vknee=1e3 vwidth=1
.model stack hurpi_shunt ron={ron} con={con} coff={coff} rp={rp} vknee={vknee} vwidth={vwidth}
xupper rf d1 hurpi_model_dc_block
nstack d1 s2 g stack
xlower s2 b vss hurpi_model_tx_lower
.ends hurpi_model_tx_unit

.subckt hurpi_model_rx_unit rf g vss ron=1e15 con=0 coff=0 rp=1e15 vknee=1e3 vwidth=1
.model single hurpi_shunt ron={ron} con={con} coff={coff} rp={rp} vknee={vknee} vwidth={vwidth}
nsingle rf vss g single
.ends hurpi_model_rx_unit

* the shunt core of hurpi_core with one element per shunt unit. each element also carries the
* extracted wiring of its node, shared between the units there, and ant_wire is that of the antenna node.
* the defaults leave every element open, so that a parameter lost on the way reads as a fault. the model
* bench passes each corner's own
.subckt hurpi_model_core ant txm txp rxm rxp gtx btx grx vss
+ tx_near_ron=1e15 tx_near_con=0 tx_near_coff=0 tx_near_rp=1e15
+ tx_far_ron=1e15 tx_far_con=0 tx_far_coff=0 tx_far_rp=1e15
+ rx_near_ron=1e15 rx_near_con=0 rx_near_coff=0 rx_near_rp=1e15
+ rx_far_ron=1e15 rx_far_con=0 rx_far_coff=0 rx_far_rp=1e15
+ tx_vknee=1e3 tx_vwidth=1 rx_vknee=1e3 rx_vwidth=1 ant_wire=0

* antenna node
xc_ant1 ant vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc_ant2 ant vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xr_line ant vss vss sky130_fd_pr__res_high_po w=0.35 l=50
c_ant_wire ant vss {ant_wire}

* tx near stack, two units
xs_t1a txm gtx btx vss hurpi_model_tx_unit ron={tx_near_ron} con={tx_near_con} coff={tx_near_coff}
+ rp={tx_near_rp} vknee={tx_vknee} vwidth={tx_vwidth}
xs_t1b txm gtx btx vss hurpi_model_tx_unit ron={tx_near_ron} con={tx_near_con} coff={tx_near_coff}
+ rp={tx_near_rp} vknee={tx_vknee} vwidth={tx_vwidth}
xc_txm txm vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* tx far stack
xs_t2 txp gtx btx vss hurpi_model_tx_unit ron={tx_far_ron} con={tx_far_con} coff={tx_far_coff}
+ rp={tx_far_rp} vknee={tx_vknee} vwidth={tx_vwidth}

* rx near shunt, two units
xs_r1a rxm grx vss hurpi_model_rx_unit ron={rx_near_ron} con={rx_near_con} coff={rx_near_coff}
+ rp={rx_near_rp} vknee={rx_vknee} vwidth={rx_vwidth}
xs_r1b rxm grx vss hurpi_model_rx_unit ron={rx_near_ron} con={rx_near_con} coff={rx_near_coff}
+ rp={rx_near_rp} vknee={rx_vknee} vwidth={rx_vwidth}
xc_rxm rxm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rx far shunt
xs_r2 rxp grx vss hurpi_model_rx_unit ron={rx_far_ron} con={rx_far_con} coff={rx_far_coff}
+ rp={rx_far_rp} vknee={rx_vknee} vwidth={rx_vwidth}
.ends hurpi_model_core

* hurpi with hurpi_model_core in place of the drawn core and its well junctions
.subckt hurpi_model ant tx rx tx_en en vdd vss
+ tx_near_ron=1e15 tx_near_con=0 tx_near_coff=0 tx_near_rp=1e15
+ tx_far_ron=1e15 tx_far_con=0 tx_far_coff=0 tx_far_rp=1e15
+ rx_near_ron=1e15 rx_near_con=0 rx_near_coff=0 rx_near_rp=1e15
+ rx_far_ron=1e15 rx_far_con=0 rx_far_coff=0 rx_far_rp=1e15
+ tx_vknee=1e3 tx_vwidth=1 rx_vknee=1e3 rx_vwidth=1 ant_wire=0

* mode driver
xdriver en tx_en gtx btx grx vdd vss hurpi_driver

* shunt core
xcore ant txm tx rxm rx gtx btx grx vss hurpi_model_core
+ tx_near_ron={tx_near_ron} tx_near_con={tx_near_con} tx_near_coff={tx_near_coff} tx_near_rp={tx_near_rp}
+ tx_far_ron={tx_far_ron} tx_far_con={tx_far_con} tx_far_coff={tx_far_coff} tx_far_rp={tx_far_rp}
+ rx_near_ron={rx_near_ron} rx_near_con={rx_near_con} rx_near_coff={rx_near_coff} rx_near_rp={rx_near_rp}
+ rx_far_ron={rx_far_ron} rx_far_con={rx_far_con} rx_far_coff={rx_far_coff} rx_far_rp={rx_far_rp}
+ tx_vknee={tx_vknee} tx_vwidth={tx_vwidth} rx_vknee={rx_vknee} rx_vwidth={rx_vwidth} ant_wire={ant_wire}

* off-core inductors
xlt1 ant txm hurpi_inductor l=3.2n
xlt2 txm tx hurpi_inductor l=2.4n
xlr1 ant rxm hurpi_inductor l=3.1n
xlr2 rxm rx hurpi_inductor l=2.0n

* driver wire loads
xwires en tx_en gtx btx grx vss hurpi_wires
.ends hurpi_model

.subckt hurpi_core ant txm txp rxm rxp gtx btx grx vdd vss
+ t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well

* antenna node
* c_ant 1.97 pf with the extracted wiring, two plates
xc_ant1 ant vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
xc_ant2 ant vss sky130_fd_pr__cap_mim_m3_1 w=21.5 l=21.5
* line held at 0 v in receive, 50 kohm costs under 0.01 db
xr_line ant vss vss sky130_fd_pr__res_high_po w=0.35 l=50

* tx near stack, half the far stack's ron
xs_t1a txm gtx btx vdd vss t1a_body1 t1a_body2 t1a_well hurpi_tx_shunt
xs_t1b txm gtx btx vdd vss t1b_body1 t1b_body2 t1b_well hurpi_tx_shunt
* the units' dc-block bottom plates add about 0.25 pf each to vss, so the node mim is small
xc_txm txm vss sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* tx far stack, its coff and the wiring form the port node
xs_t2 txp gtx btx vdd vss t2_body1 t2_body2 t2_well hurpi_tx_shunt

* rx near shunt, half the far shunt's ron
xs_r1a rxm grx vdd vss r1a_body r1a_well hurpi_rx_shunt
xs_r1b rxm grx vdd vss r1b_body r1b_well hurpi_rx_shunt
xc_rxm rxm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* rx far shunt, its coff and the wiring form the port node
xs_r2 rxp grx vdd vss r2_body r2_well hurpi_rx_shunt
.ends hurpi_core

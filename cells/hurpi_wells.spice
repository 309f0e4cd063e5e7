* magic extracts no p-well to deep n-well junction, so the core's well junctions
* live here and reach the bodies and wells through the core's pins

.subckt hurpi_tx_wells body1 body2 well vss
* p-well 19 x 40 um per device, four rows of 25 fingers
xpw1 body1 well hurpi_pw2dn area=760 perim=118
xpw2 body2 well hurpi_pw2dn area=760 perim=118
* shared deep n-well 44 x 43 um
xps1 vss well hurpi_ps2dn area=1892 perim=174
.ends hurpi_tx_wells

.subckt hurpi_rx_wells body well vss
* p-well 19 x 21 um, two rows of 25 fingers
xpw body well hurpi_pw2dn area=399 perim=80
* deep n-well 22 x 24 um
xps vss well hurpi_ps2dn area=528 perim=92
.ends hurpi_rx_wells

.subckt hurpi_wells t1a_body1 t1a_body2 t1a_well t1b_body1 t1b_body2 t1b_well t2_body1 t2_body2 t2_well
+ r1a_body r1a_well r1b_body r1b_well r2_body r2_well vss
xt1a t1a_body1 t1a_body2 t1a_well vss hurpi_tx_wells
xt1b t1b_body1 t1b_body2 t1b_well vss hurpi_tx_wells
xt2 t2_body1 t2_body2 t2_well vss hurpi_tx_wells
xr1a r1a_body r1a_well vss hurpi_rx_wells
xr1b r1b_body r1b_well vss hurpi_rx_wells
xr2 r2_body r2_well vss hurpi_rx_wells
.ends hurpi_wells

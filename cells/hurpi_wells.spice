* magic extracts no p-well to deep n-well junction, so the core's well junctions
* live here and reach the bodies and wells through the core's pins

.subckt hurpi_tx_wells body1 body2 well vss
* drawn p-well 53.3 x 11.6 um per device, one row of 100 fingers
xpw1 body1 well hurpi_pw2dn area=618.6 perim=129.9
xpw2 body2 well hurpi_pw2dn area=618.6 perim=129.9
* drawn deep n-well 56.5 x 28.4 um, shared
xps1 vss well hurpi_ps2dn area=1605.5 perim=169.9
.ends hurpi_tx_wells

.subckt hurpi_rx_wells body well vss
* drawn p-well 27.3 x 9.2 um, one row of 50 fingers
xpw body well hurpi_pw2dn area=251.4 perim=73.1
* drawn deep n-well 30.5 x 12.4 um
xps vss well hurpi_ps2dn area=378.6 perim=85.9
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

.subckt hurpi_rx_shunt rf g vdd vss body well

* 2.4 ohm at tt from 765 ohm um
* 6.4 um fingers, 0.09 ohm of metal-1 strap with 25 strips on each side
xm rf gate vss body sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=50
+ ad=52.8 as=54.9 pd=336.5 ps=350

* gate and body networks
* 49 kohm, 15.7 mohm um, for 9 kohm off with ss and low resistors, where the device alone gives 9.9 kohm
xrg g gate vss sky130_fd_pr__res_high_po w=0.35 l=48
xrb body vss vss sky130_fd_pr__res_high_po w=0.35 l=48

* deep n-well, its junctions are in hurpi_wells
* 100 kohm
xrw vdd well vss sky130_fd_pr__res_high_po w=0.35 l=99

.ends hurpi_rx_shunt

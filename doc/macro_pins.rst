.. written by tools/macro_pins.py from build/lef/hurpi.lef, the lef abstract that make macro writes

The macro is 1185.63 x 356.18 um (0.422 mm2). Each pin shape is given from the macro's lower-left corner. Reached says whether the centre line of a wire of the layer's minimum width, kept at the layer's minimum spacing from every obstruction and every other pin, gets to the shape on its own layer from outside the macro, on a 0.5 um grid.

=====  ========================  =====  =======  =======  =======  =======  =======
Pin    Connects                  Layer  x0 (um)  y0 (um)  x1 (um)  y1 (um)  Reached
=====  ========================  =====  =======  =======  =======  =======  =======
ANT    antenna, L_T1 and L_R1    met5   641.00   123.98   664.50   176.98   yes
ANT    antenna, L_T1 and L_R1    met5   638.02   176.98   664.50   178.98   yes
TXP    TX pin, L_T2              met5   67.33    234.08   89.73    252.78   yes
TXP    TX pin, L_T2              met5   8.00     252.78   196.00   347.18   yes
TXM    L_T1 to L_T2              met5   328.27   234.08   350.67   252.78   yes
TXM    L_T1 to L_T2              met5   487.33   234.08   509.73   252.78   yes
TXM    L_T1 to L_T2              met5   222.00   252.78   410.00   307.18   yes
TXM    L_T1 to L_T2              met5   428.00   252.78   616.00   307.18   yes
TXM    L_T1 to L_T2              met5   222.00   307.18   616.00   347.18   yes
RXM    L_R1 to L_R2              met5   854.65   115.48   876.65   125.28   yes
RXM    L_R1 to L_R2              met5   824.37   125.28   906.93   142.88   yes
RXP    RX pin, L_R2              met5   1035.19  125.28   1059.42  142.88   yes
TX_EN  mode input                met3   56.41    0.00     57.91    1.50     yes
EN     enable input              met3   58.41    0.00     59.91    1.50     yes
VDD    supply                    met5   197.70   90.18    199.30   99.18    yes
VSS    ground, one piece a port  met5   641.00   100.98   664.50   118.98   yes
VSS    ground, one piece a port  met5   212.00   100.98   626.00   118.98   yes
VSS    ground, one piece a port  met5   8.00     100.98   206.00   118.98   yes
VSS    ground, one piece a port  met5   706.16   100.98   1025.14  112.98   yes
VSS    ground, one piece a port  met5   824.37   112.98   848.60   117.08   yes
VSS    ground, one piece a port  met5   882.70   112.98   906.93   117.08   yes
VSS    ground, one piece a port  met5   1031.14  100.98   1177.63  112.98   yes
VSS    ground, one piece a port  met5   1035.19  112.98   1059.42  117.08   yes
=====  ========================  =====  =======  =======  =======  =======  =======

.. written by tools/macro_pins.py from build/lef/hurpi.lef, the lef abstract that make macro writes

The macro is 1185.63 x 411.81 um (0.488 mm2). Each pin shape is given from the macro's lower-left corner.

=====  ========================  =====  =======  =======  =======  =======
Pin    Connects                  Layer  x0 (um)  y0 (um)  x1 (um)  y1 (um)
=====  ========================  =====  =======  =======  =======  =======
ANT    antenna, L_T1 and L_R1    met5   641.00   188.75   664.50   190.76
TXP    TX pin, L_T2              met5   99.79    308.40   104.21   402.81
TXM    L_T1 to L_T2              met5   417.99   362.81   420.01   402.81
RXM    L_R1 to L_R2              met5   824.37   189.69   906.93   198.50
RXP    RX pin, L_R2              met5   1035.19  182.50   1059.42  198.50
TX_EN  mode input                met3   246.68   0.00     248.18   1.50
EN     enable input              met3   248.68   0.00     250.18   1.50
VDD    supply                    met5   197.70   147.19   199.30   153.41
VSS    ground, one piece a port  met4   641.76   157.01   663.74   174.19
VSS    ground, one piece a port  met5   641.76   157.01   663.74   174.19
VSS    ground, one piece a port  met4   410.41   157.01   427.59   174.19
VSS    ground, one piece a port  met5   410.41   157.01   427.59   174.19
VSS    ground, one piece a port  met4   8.81     157.01   205.19   174.19
VSS    ground, one piece a port  met5   8.81     157.01   205.19   174.19
VSS    ground, one piece a port  met4   853.06   157.22   878.24   168.00
VSS    ground, one piece a port  met5   853.06   157.22   878.24   168.00
VSS    ground, one piece a port  met4   1031.80  157.22   1176.97  168.00
VSS    ground, one piece a port  met5   1031.80  157.22   1176.97  168.00
=====  ========================  =====  =======  =======  =======  =======

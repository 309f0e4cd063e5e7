.. written by tools/macro_pins.py from build/lef/hurpi.lef, the lef abstract that make macro writes

The macro is 1185.63 x 356.18 um (0.422 mm2). Each pin shape is given from the macro's lower-left corner.

=====  ========================  =====  =======  =======  =======  =======
Pin    Connects                  Layer  x0 (um)  y0 (um)  x1 (um)  y1 (um)
=====  ========================  =====  =======  =======  =======  =======
ANT    antenna, L_T1 and L_R1    met5   641.00   133.12   664.50   135.14
TXP    TX pin, L_T2              met5   99.79    252.78   104.21   347.18
TXM    L_T1 to L_T2              met5   417.99   307.18   420.01   347.18
RXM    L_R1 to L_R2              met5   824.37   134.07   906.93   142.88
RXP    RX pin, L_R2              met5   1035.19  126.87   1059.42  142.88
TX_EN  mode input                met3   56.41    0.00     57.91    1.50
EN     enable input              met3   58.41    0.00     59.91    1.50
VDD    supply                    met5   197.70   91.57    199.30   97.79
VSS    ground, one piece a port  met4   641.76   101.39   663.74   118.57
VSS    ground, one piece a port  met5   641.76   101.39   663.74   118.57
VSS    ground, one piece a port  met4   410.41   101.39   427.59   118.57
VSS    ground, one piece a port  met5   410.41   101.39   427.59   118.57
VSS    ground, one piece a port  met4   8.81     101.39   205.19   118.57
VSS    ground, one piece a port  met5   8.81     101.39   205.19   118.57
VSS    ground, one piece a port  met4   853.06   101.59   878.24   112.37
VSS    ground, one piece a port  met5   853.06   101.59   878.24   112.37
VSS    ground, one piece a port  met4   1031.80  101.59   1176.97  112.37
VSS    ground, one piece a port  met5   1031.80  101.59   1176.97  112.37
=====  ========================  =====  =======  =======  =======  =======

# Deep n-well diode units

The kit's pw2dn and ps2dn subcircuits take area= and perim= and pass them to a level 3 diode whose model card carries area = 1e12. Reading that as a scale factor and giving area=100e12 for 100 um2 produces a junction a trillion times too large, with a milliamp of reverse current in an operating point.

The unit was found by comparing the simulated junction capacitance with the model's cj. A pw2dn diode with area=100 and perim=0 at 1 V reverse bias gives 27.3 fF, which is 100 um2 at 0.382 fF/um2 after the (1 + V/pb)^-mj bias term. Adding perim=40 adds 11.7 fF, which is 40 um at 0.374 fF/um. The area is therefore given in um2 and the perimeter in um, as for ad and pd on the transistors. Note that a diode with area=0 loses its sidewall capacitance as well.

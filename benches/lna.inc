* lna input: pad capacitance and kit esd pair at the pin, matched 50 ohm behind its dc block
* rs_int=0 as in the kit's own esd wrappers, because the default divides into about 1e-10 ohm
.subckt lna in vdd vss
cpad in vss 150f
xdown vss in sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=14 rs_int=0
xup in vdd sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=14 rs_int=0
cblock in term 20p
rin term vss 50
.ends lna

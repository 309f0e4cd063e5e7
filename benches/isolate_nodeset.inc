* the operating point starts from the isolate state, for the same reason as in transmit_nodeset.inc
.nodeset v(xdut.btx)=0 v(xdut.gtx)={0.97*vdd} v(xdut.grx)={vdd}
+ v(xdut.xdriver.gate_top)={0.97*vdd} v(xdut.xdriver.island_ground)={vdd}

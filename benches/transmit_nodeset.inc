* the operating point starts from the transmit state. the followers hold btx and the islands at
* nanoamperes, so without it some mismatch samples fell back to a transient op that stopped short
.nodeset v(xdut.btx)={0.56*vdd} v(xdut.gtx)=0 v(xdut.grx)={vdd}
+ v(xdut.xdriver.upper)={0.794*vdd} v(xdut.xdriver.center)={0.561*vdd} v(xdut.xdriver.lower)={0.272*vdd}
+ v(xdut.xdriver.gate_top)={0.97*vdd}
+ v(xdut.xcore.xs_t1a_d1)={0.56*vdd} v(xdut.xcore.xs_t1a_mid)={0.56*vdd} v(xdut.xcore.xs_t1a_s2)={0.56*vdd}
+ v(xdut.xcore.xs_t1b_d1)={0.56*vdd} v(xdut.xcore.xs_t1b_mid)={0.56*vdd} v(xdut.xcore.xs_t1b_s2)={0.56*vdd}
+ v(xdut.xcore.xs_t2_d1)={0.56*vdd} v(xdut.xcore.xs_t2_mid)={0.56*vdd} v(xdut.xcore.xs_t2_s2)={0.56*vdd}

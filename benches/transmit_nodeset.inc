* islands and btx start the operating point near v_off. the followers hold btx at nanoamperes, so
* without this hint some mismatch samples fell back to a transient op that stopped 90 mv short
.nodeset v(xdut.btx)=1
+ v(xdut.xcore.xs_t1a_d1)=1 v(xdut.xcore.xs_t1a_mid)=1 v(xdut.xcore.xs_t1a_s2)=1
+ v(xdut.xcore.xs_t1b_d1)=1 v(xdut.xcore.xs_t1b_mid)=1 v(xdut.xcore.xs_t1b_s2)=1
+ v(xdut.xcore.xs_t2_d1)=1 v(xdut.xcore.xs_t2_mid)=1 v(xdut.xcore.xs_t2_s2)=1

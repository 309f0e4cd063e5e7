hurpi glitch: tx_en glitches and an en drop while transmitting 14 dbm
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* transmit from its operating point, tx_en low for 2, 5, 10 and 20 ns, then en low at 1 us
.param tone = 2.45e9
.param source = {sqrt(0.4*pwr(10, 14/10))}
.param low = 0

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 pwl(0 {vdd} 1000n {vdd} 1000.1n {low})
vtx_en tx_en_in 0 pwl(0 {vdd}
+ 100n {vdd} 100.1n {low} 102n {low} 102.1n {vdd}
+ 300n {vdd} 300.1n {low} 305n {low} 305.1n {vdd}
+ 500n {vdd} 500.1n {low} 510n {low} 510.1n {vdd}
+ 700n {vdd} 700.1n {low} 720n {low} 720.1n {vdd})
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

vpa_env pa_env 0 pwl(0 0 5n {source})
bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1
save v(xdut.btx) v(xdut.gtx) v(ant_out)
foreach unit t1a t1b t2
  save v(xdut.xcore.xs_{$unit}_d1) v(xdut.xcore.xs_{$unit}_mid) v(xdut.xcore.xs_{$unit}_s2)
  save v(xdut.xcore.xs_{$unit}_gate1) v(xdut.xcore.xs_{$unit}_gate2)
  save v(xdut.{$unit}_body1) v(xdut.{$unit}_body2) v(xdut.{$unit}_well)
end
tran 10p 1300n 0 20p

* steady transmit, the glitches, the en drop, and the stacks on with the islands grounded
set from = 30n
set to = 95n
set label = steady
.include $ROOT/benches/tx_peaks.inc
set from = 95n
set to = 950n
set label = glitch
.include $ROOT/benches/tx_peaks.inc
set from = 995n
set to = 1200n
set label = en_drop
.include $ROOT/benches/tx_peaks.inc
set from = 1200n
set to = 1300n
set label = isolated
.include $ROOT/benches/tx_peaks.inc

* islands held through the glitches, grounded after the en drop
meas tran btx_glitch_min min v(xdut.btx) from=95n to=950n
meas tran btx_end find v(xdut.btx) at=1300n
meas tran gtx_glitch_max max v(xdut.gtx) from=95n to=950n
echo "btx_glitch_min_v = $&btx_glitch_min"
echo "btx_end_v = $&btx_end"
echo "gtx_glitch_max_v = $&gtx_glitch_max"
.endc
.end

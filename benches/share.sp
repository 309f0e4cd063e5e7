hurpi share: stack swing share at 12 dbm in transmit
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $ROOT/cells/hurpi_wells.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* transmit from its operating point, 12 dbm with a 5 ns ramp
.param tone = 2.45e9
.param source = {sqrt(8*50*1e-3*pwr(10, 12/10))}

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
vtx_en tx_en_in 0 {vdd}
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
save v(xdut.xcore.xs_t1a_d1) v(xdut.xcore.xs_t1a_mid) v(xdut.xcore.xs_t1a_s2)
save v(xdut.xcore.xs_t1b_d1) v(xdut.xcore.xs_t1b_mid) v(xdut.xcore.xs_t1b_s2)
save v(xdut.xcore.xs_t2_d1) v(xdut.xcore.xs_t2_mid) v(xdut.xcore.xs_t2_s2)
tran 10p 40n 0 10p

* share of each device over the last 15 ns, 37 cycles
let share = 0
foreach unit t1a t1b t2
  let stack = v(xdut.xcore.xs_{$unit}_d1) - v(xdut.xcore.xs_{$unit}_s2)
  let upper = v(xdut.xcore.xs_{$unit}_d1) - v(xdut.xcore.xs_{$unit}_mid)
  let lower = v(xdut.xcore.xs_{$unit}_mid) - v(xdut.xcore.xs_{$unit}_s2)
  meas tran stack_pp pp stack from=25n to=40n
  meas tran upper_pp pp upper from=25n to=40n
  meas tran lower_pp pp lower from=25n to=40n
  let upper_pct = 100*upper_pp/stack_pp
  let lower_pct = 100*lower_pp/stack_pp
  echo "{$unit}_upper_share_pct = $&upper_pct"
  echo "{$unit}_lower_share_pct = $&lower_pct"
  if upper_pct gt share
    let share = upper_pct
  end
  if lower_pct gt share
    let share = lower_pct
  end
end
echo "stack_share_pct = $&share"

* island level and drift over two windows of 18 tone periods each, so that the swing averages out
meas tran island_early avg v(xdut.xcore.xs_t1a_d1) from=25.306n to=32.653n
meas tran island_late avg v(xdut.xcore.xs_t1a_d1) from=32.653n to=40n
let island_slope_mv_per_us = 1e3*(island_late - island_early)/7.347e-3
echo "island_v = $&island_late"
echo "island_slope_mv_per_us = $&island_slope_mv_per_us"
.endc
.end

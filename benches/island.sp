hurpi island: tx island charge from receive into transmit
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* hold = 1 gives the transmit operating point, hold = 0 steps from receive at 100 ns
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
vhold hold 0 1
vedge edge 0 pwl(0 0 100n 0 101n 1)
btx_en tx_en_in 0 v = v(vlogic)*max(v(hold), v(edge))
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

* quiet ports
rpa tx_out 0 50
cpa tx_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1
* settled islands
op
let half = 0.5*v(vlogic)
let voff_op_v = v(xdut.btx)
echo "voff_op_v = $&voff_op_v"
let idd_op = -i(vdd)
let idd_transmit_op_ua = 1e6*idd_op
echo "idd_transmit_op_ua = $&idd_transmit_op_ua"
foreach unit t1a t1b t2
  foreach node d1 mid s2
    let final_{$unit}_{$node} = v(xdut.xcore.xs_{$unit}_{$node})
  end
end

* receive into transmit
alter @vhold[dc] = 0
save v(xdut.btx) i(vdd) v(tx_en) v(ant)
+ v(xdut.xcore.xs_t1a_d1) v(xdut.xcore.xs_t1a_mid) v(xdut.xcore.xs_t1a_s2)
+ v(xdut.xcore.xs_t1b_d1) v(xdut.xcore.xs_t1b_mid) v(xdut.xcore.xs_t1b_s2)
+ v(xdut.xcore.xs_t2_d1) v(xdut.xcore.xs_t2_mid) v(xdut.xcore.xs_t2_s2)
tran 1n 8u 0 20n
let half = op1.half
meas tran edge when v(tx_en)=$&half rise=1
let ready = edge
let end_error = 0
let end_time = 8u
let slope_from = end_time - 1u
foreach unit t1a t1b t2
  foreach node d1 mid s2
    let error = abs(v(xdut.xcore.xs_{$unit}_{$node}) - op1.final_{$unit}_{$node})
    let last_out = vecmax((error gt 0.05)*time)
    if last_out gt ready
      let ready = last_out
    end
    meas tran level find v(xdut.xcore.xs_{$unit}_{$node}) at=$&end_time
    let miss = abs(level - op1.final_{$unit}_{$node})
    if miss gt end_error
      let end_error = miss
    end
    meas tran level_before find v(xdut.xcore.xs_{$unit}_{$node}) at=$&slope_from
    let slope = 1e3*(level - level_before)/1e6/(end_time - slope_from)
    echo "{$unit}_{$node}_v = $&level"
    echo "{$unit}_{$node}_mv_per_us = $&slope"
  end
end
* an island still outside the band at the end reads as never ready
let island_ready_us = 1e6*(ready - edge)
if end_error gt 0.05
  let island_ready_us = 1000
end
let island_error_end_mv = 1e3*end_error
echo "island_ready_us = $&island_ready_us"
echo "island_error_end_mv = $&island_error_end_mv"

meas tran voff find v(xdut.btx) at=$&end_time
meas tran voff_before find v(xdut.btx) at=$&slope_from
let voff_v = voff
let voff_mv_per_us = 1e3*(voff - voff_before)/1e6/(end_time - slope_from)
echo "voff_v = $&voff_v"
echo "voff_mv_per_us = $&voff_mv_per_us"
meas tran line_high max v(ant) from=0 to=$&end_time
meas tran line_low min v(ant) from=0 to=$&end_time
let line_dc_peak_mv = 500*(abs(line_high) + abs(line_low) + abs(abs(line_high) - abs(line_low)))
echo "line_dc_peak_mv = $&line_dc_peak_mv"
meas tran supply avg i(vdd) from=$&slope_from to=$&end_time
let idd_transmit_end_ua = -1e6*supply
echo "idd_transmit_end_ua = $&idd_transmit_end_ua"

* charge drawn by one entry into transmit, above the static current
meas tran drawn integ i(vdd) from=$&edge to=$&end_time
let entry_charge_pc = 1e12*(-drawn - op1.idd_op*(end_time - edge))
echo "entry_charge_pc = $&entry_charge_pc"
.endc
.end

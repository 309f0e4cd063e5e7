hurpi island power: 14 dbm applied once the islands are ready after receive
.include $ROOT/cells/hurpi_switch.spice
.include $ROOT/cells/hurpi_inductor.spice
.include $ROOT/cells/hurpi_wells.spice
.include $ROOT/cells/hurpi_wires.spice
.include $ROOT/benches/transmit_nodeset.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/lna.inc

* hold = 1 starts in transmit, hold = 0 steps from receive at 100 ns, the tone starts at {start}
.param tone = 2.45e9
.param source = {sqrt(0.4*pwr(10, 14/10))}
.param level = 0
.param start = 100n

vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ven en_in 0 {vdd}
vhold hold 0 1
vedge edge 0 pwl(0 0 100n 0 101n 1)
btx_en tx_en_in 0 v = v(vlogic)*max(v(hold), v(edge))
xbuf_en en_in 0 0 vlogic vlogic en sky130_fd_sc_hd__buf_2
xbuf_tx_en tx_en_in 0 0 vlogic vlogic tx_en sky130_fd_sc_hd__buf_2
xdut ant tx rx tx_en en vdd 0 hurpi_switch

vpa_env pa_env 0 pwl(0 0 {start} 0 {start + 5n} {level*source})
bpa pa 0 v = v(pa_env)*sin(2*pi*tone*time)
rpa pa pa_out 50
cpa pa_out tx 20p
rant ant_out 0 50
cant ant ant_out 20p
xlna rx vdd 0 lna

.control
set num_threads=1

* settled islands
op
let half = 0.5*v(vlogic)
foreach unit t1a t1b t2
  foreach node d1 mid s2
    let final_{$unit}_{$node} = v(xdut.xcore.xs_{$unit}_{$node})
  end
end

* ready time from a quiet step out of receive
alter @vhold[dc] = 0
save v(tx_en)
+ v(xdut.xcore.xs_t1a_d1) v(xdut.xcore.xs_t1a_mid) v(xdut.xcore.xs_t1a_s2)
+ v(xdut.xcore.xs_t1b_d1) v(xdut.xcore.xs_t1b_mid) v(xdut.xcore.xs_t1b_s2)
+ v(xdut.xcore.xs_t2_d1) v(xdut.xcore.xs_t2_mid) v(xdut.xcore.xs_t2_s2)
tran 1n 8u 0 20n
let half = op1.half
meas tran edge when v(tx_en)=$&half rise=1
let ready = edge
foreach unit t1a t1b t2
  foreach node d1 mid s2
    let error = abs(v(xdut.xcore.xs_{$unit}_{$node}) - op1.final_{$unit}_{$node})
    let last_out = vecmax((error gt 0.05)*time)
    if last_out gt ready
      let ready = last_out
    end
  end
end
let island_ready_us = 1e6*(ready - edge)
echo "island_ready_us = $&island_ready_us"

* 14 dbm from the ready time, then from the transmit operating point
let start_s = 1e-9*ceil(1e9*ready)
let stop_s = start_s + 125n
let from_s = start_s + 25n
set from = "$&from_s"
set to = "$&stop_s"
alterparam start = $&start_s
alterparam level = 1
reset
alter @vhold[dc] = 0
save v(ant_out) v(pa)
foreach unit t1a t1b t2
  save v(xdut.xcore.xs_{$unit}_d1) v(xdut.xcore.xs_{$unit}_mid) v(xdut.xcore.xs_{$unit}_s2)
  save v(xdut.xcore.xs_{$unit}_gate1) v(xdut.xcore.xs_{$unit}_gate2)
  save v(xdut.{$unit}_body1) v(xdut.{$unit}_body2) v(xdut.{$unit}_well)
end
tran 10p $to 0 20p
meas tran antenna pp v(ant_out) from=$from to=$to
meas tran drive pp v(pa) from=$from to=$to
let loss_db = 20*log10(0.5*drive/antenna)
echo "loss_ready_db = $&loss_db"
set label = ready
.include $ROOT/benches/tx_peaks.inc

alterparam start = 0
reset
alter @vhold[dc] = 1
tran 10p 125n 0 20p
set from = 25n
set to = 125n
meas tran antenna pp v(ant_out) from=$from to=$to
meas tran drive pp v(pa) from=$from to=$to
let loss_db = 20*log10(0.5*drive/antenna)
echo "loss_settled_db = $&loss_db"
set label = settled
.include $ROOT/benches/tx_peaks.inc
.endc
.end

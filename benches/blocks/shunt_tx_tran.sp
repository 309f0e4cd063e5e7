hurpi_tx_shunt off, 50 ohm drive at 2.45 ghz

.include header.spice
.options method=gear
.param voff=1.0 freq=2.45e9 power=14 swing=1.0
.param vinc={swing*sqrt(2*50*pow(10, power/10-3))} omega={2*3.14159265359*freq}

vsupply vdd 0 {vdd}
vgate g 0 0
vbias b 0 {voff}

* drive ramps over 5 ns, so rf swings about the incident wave
bsource source 0 v={2*vinc}*min(time/5e-9, 1)*sin({omega}*time)
rsource source rf 50
rload rf 0 50
xshunt rf g b vdd 0 body1 body2 well hurpi_tx_shunt
xwells body1 body2 well 0 hurpi_tx_wells

.control
set num_threads=1
save rf xshunt.d1 xshunt.mid xshunt.s2 xshunt.gate1 xshunt.gate2 body1 body2 well
foreach dbm 12 14 17
  alterparam power=$dbm
  reset
  tran 4p 60n 0 5p

  * device swings
  let upper = v(xshunt.d1) - v(xshunt.mid)
  let lower = v(xshunt.mid) - v(xshunt.s2)
  let span = v(xshunt.d1) - v(xshunt.s2)
  meas tran span_pk max span from=50n to=60n
  meas tran span_min min span from=50n to=60n
  meas tran upper_pk max upper from=50n to=60n
  meas tran upper_min min upper from=50n to=60n
  meas tran lower_pk max lower from=50n to=60n
  meas tran lower_min min lower from=50n to=60n
  let upper_share = 100*(upper_pk - upper_min)/(span_pk - span_min)
  let lower_share = 100*(lower_pk - lower_min)/(span_pk - span_min)

  * gate to channel, source taken as the lower of drain and source
  let low1 = (v(xshunt.d1) + v(xshunt.mid) - abs(upper))/2
  let high1 = (v(xshunt.d1) + v(xshunt.mid) + abs(upper))/2
  let low2 = (v(xshunt.mid) + v(xshunt.s2) - abs(lower))/2
  let high2 = (v(xshunt.mid) + v(xshunt.s2) + abs(lower))/2
  let vgs1 = v(xshunt.gate1) - low1
  let vgs2 = v(xshunt.gate2) - low2
  let vgd1 = v(xshunt.gate1) - high1
  let vgd2 = v(xshunt.gate2) - high2
  meas tran vgs1_max max vgs1 from=50n to=60n
  meas tran vgs2_max max vgs2 from=50n to=60n
  meas tran vgd1_min min vgd1 from=50n to=60n
  meas tran vgd2_min min vgd2 from=50n to=60n
  let turn_on = max(vgs1_max, vgs2_max)
  let oxide = max(-vgd1_min, -vgd2_min)

  * junctions, positive is forward
  let fwd1 = v(body1) - low1
  let fwd2 = v(body2) - low2
  let rev1 = high1 - v(body1)
  let rev2 = high2 - v(body2)
  let fwdw1 = v(body1) - v(well)
  let fwdw2 = v(body2) - v(well)
  meas tran fwd1_max max fwd1 from=50n to=60n
  meas tran fwd2_max max fwd2 from=50n to=60n
  meas tran rev1_max max rev1 from=50n to=60n
  meas tran rev2_max max rev2 from=50n to=60n
  meas tran fwdw1_max max fwdw1 from=50n to=60n
  meas tran fwdw2_max max fwdw2 from=50n to=60n
  let junction_fwd = max(max(fwd1_max, fwd2_max), max(fwdw1_max, fwdw2_max))
  let junction_rev = max(rev1_max, rev2_max)

  meas tran rf_pk max v(rf) from=50n to=60n
  echo "upper_share_pct_$dbm = $&upper_share"
  echo "lower_share_pct_$dbm = $&lower_share"
  echo "rf_peak_v_$dbm = $&rf_pk"
  echo "gate_source_max_v_$dbm = $&turn_on"
  echo "gate_oxide_max_v_$dbm = $&oxide"
  echo "junction_forward_max_v_$dbm = $&junction_fwd"
  echo "junction_reverse_max_v_$dbm = $&junction_rev"
end
.endc
.end

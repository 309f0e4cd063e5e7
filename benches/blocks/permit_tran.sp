hurpi_driver permit rise delay and fall time
.include $ROOT/cells/hurpi_driver.spice

vdrive vdd_drive 0 {vdd}

* one input for every permit size of the driver, driven through a driver inverter with 1 ns edges
vstep step 0 pwl(0 {vdd} 0.1u {vdd} 0.101u 0 10u 0 10.001u {vdd})
xstep step other vdd_drive 0 hurpi_driver_inverter

* release permits, the tx permit, the gate timer and the strong timer
xrelease other release vdd_drive 0 hurpi_driver_permit
xtx other tx vdd_drive 0 hurpi_driver_permit length=250
xgate other gate vdd_drive 0 hurpi_driver_permit length=1000
xstrong other strong vdd_drive 0 hurpi_driver_permit length=1000 side=30

* each permit loads a nand3 input, the heavier of the driver's two gate loads
xrelease_load release vdd_drive vdd_drive release_out vdd_drive 0 hurpi_driver_nand3
xtx_load tx vdd_drive vdd_drive tx_out vdd_drive 0 hurpi_driver_nand3
xgate_load gate vdd_drive vdd_drive gate_out vdd_drive 0 hurpi_driver_nand3
xstrong_load strong vdd_drive vdd_drive strong_out vdd_drive 0 hurpi_driver_nand3

.control
set num_threads=1
set errors = 0
save vdd_drive other release tx gate strong xrelease.ramp xtx.ramp xgate.ramp xstrong.ramp

* the fall is read at two step limits to show that it has converged
foreach step 100p 25p
  tran 0.1n 10.05u 0 $step
  let count = $errors
  meas tran supply find v(vdd_drive) at=0.05u
  let half = supply/2
  meas tran input_rise when v(other)=half rise=1
  meas tran input_fall when v(other)=half fall=1
  if (input_rise < 0.1u) or (input_fall < 10u)
    let count = count + 1
  end

  foreach permit release tx gate strong
    meas tran rise_$permit when v($permit)=half rise=1
    meas tran fall_$permit when v($permit)=half fall=1 td=9.99u
    meas tran ramp_end_$permit find v(x{$permit}.ramp) at=9.99u
    meas tran ramp_before_$permit find v(x{$permit}.ramp) at=9.89u
    meas tran level_end_$permit find v($permit) at=9.99u
    if (rise_$permit < input_rise) or (fall_$permit < input_fall) or (level_end_$permit < 0.9*supply)
      let count = count + 1
    end
    let rise_ns = 1e9*(rise_$permit - input_rise)
    let fall_ns = 1e9*(fall_$permit - input_fall)
    let ramp_v = ramp_end_$permit
    let ramp_mv_per_us = 1e4*(ramp_end_$permit - ramp_before_$permit)
    echo "{$permit}_rise_ns_$step = $&rise_ns"
    echo "{$permit}_fall_ns_$step = $&fall_ns"
    echo "{$permit}_ramp_v_$step = $&ramp_v"
    echo "{$permit}_ramp_mv_per_us_$step = $&ramp_mv_per_us"
  end
  set errors = "$&count"
end
echo "measure_errors = $errors"
.endc
.end

* tx device peaks between $from and $to, printed under $label
let largest_vgc = 0
let largest_vds = 0
let largest_vj = -10
foreach unit t1a t1b t2
  foreach device 1 2
    if $device eq 1
      let drain = v(xdut.xcore.xs_{$unit}_d1)
      let source = v(xdut.xcore.xs_{$unit}_mid)
    else
      let drain = v(xdut.xcore.xs_{$unit}_mid)
      let source = v(xdut.xcore.xs_{$unit}_s2)
    end
    let gate = v(xdut.xcore.xs_{$unit}_gate{$device})
    let body = v(xdut.{$unit}_body{$device})
    let well = v(xdut.{$unit}_well)
    let to_drain = abs(gate - drain)
    let to_source = abs(gate - source)
    let vgc = 0.5*(to_drain + to_source + abs(to_drain - to_source))
    let vds = abs(drain - source)
    let forward_drain = body - drain
    let forward_source = body - source
    let forward_channel = 0.5*(forward_drain + forward_source + abs(forward_drain - forward_source))
    let forward_well = body - well
    let vj = 0.5*(forward_channel + forward_well + abs(forward_channel - forward_well))
    meas tran peak_vgc max vgc from=$from to=$to
    meas tran peak_vds max vds from=$from to=$to
    meas tran peak_vj max vj from=$from to=$to
    echo "{$label}_{$unit}_m{$device}_vgc_v = $&peak_vgc"
    echo "{$label}_{$unit}_m{$device}_vds_v = $&peak_vds"
    if peak_vgc gt largest_vgc
      let largest_vgc = peak_vgc
    end
    if peak_vds gt largest_vds
      let largest_vds = peak_vds
    end
    if peak_vj gt largest_vj
      let largest_vj = peak_vj
    end
  end
end
echo "{$label}_vgc_v = $&largest_vgc"
echo "{$label}_vds_v = $&largest_vds"
echo "{$label}_vj_v = $&largest_vj"

bindr load_step, 0.1 to 5 ma and back with 500 ns edges, then a small kick
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* enables held high
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* load: step up at 3 us, down at 8.5 us, kick of 0.2 ma at 14 us
iset 0 set pwl(0 0.1m 3u 0.1m 3.5u 5.05m 8.5u 5.05m 9u 0.1m 14u 0.1m 14.01u 0.3m 17u 0.3m 17.01u 0.1m)
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vload#branch v.xsupply.vin#branch
let stop_time = 0
tran 1n 20u 0 2n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 19.98u
  echo "load_step: the transient stopped at $&stop_time s, no figures"
else
  let iload = i(vload)
  let supply = -i(v.xsupply.vin)

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let vout_light = -1e30
  let vout_heavy = -1e30
  let vout_step_min = -1e30
  let vout_release_max = -1e30
  let iload_light = -1
  let iload_heavy = -1
  meas tran vout_light avg v(vout) from=2.5u to=3u
  meas tran iload_light avg iload from=2.5u to=3u
  meas tran vout_step_min min v(vout) from=3u to=8.5u
  meas tran vout_heavy avg v(vout) from=8u to=8.5u
  meas tran iload_heavy avg iload from=8u to=8.5u
  meas tran vout_release_max max v(vout) from=8.5u to=14u
  let step_failed = (vout_light lt -1e29) + (iload_light lt -0.5) + (vout_step_min lt -1e29) + (vout_heavy lt -1e29)
  let step_failed = step_failed + (iload_heavy lt -0.5) + (vout_release_max lt -1e29)

  * pass current from the vin current above its light-load level. The driver's diode and the
  * adaptive bias draw from vin in proportion to the pass current, so that rise is scaled by the
  * settled load step over the settled supply step.
  let supply_light = -1
  let supply_heavy = -1
  let lag_start = -1
  let pass_meet = -1
  let deficit_max = -1
  meas tran supply_light avg supply from=2.5u to=3u
  meas tran supply_heavy avg supply from=8u to=8.5u
  if (step_failed eq 0) & (supply_light gt 0) & (supply_heavy gt supply_light)
    let deficit = iload - iload_light - (supply - supply_light) * (iload_heavy - iload_light) / (supply_heavy - supply_light)
    meas tran deficit_max max deficit from=3u to=8.5u
    meas tran lag_start when deficit=10u rise=1 from=3u to=8.5u
    if lag_start gt 0
      meas tran pass_meet when deficit=0 fall=1 from=$&lag_start to=8.5u
    end
  end
  let delay_failed = (deficit_max lt -0.5) + (pass_meet lt 0)

  * kick
  let vout_prekick = -1e30
  let vout_kick = -1e30
  let iload_kick = -1
  let vout_kick_min = -1e30
  meas tran vout_prekick avg v(vout) from=13.5u to=14u
  meas tran vout_kick avg v(vout) from=16.5u to=17u
  meas tran iload_kick avg iload from=16.5u to=17u
  meas tran vout_kick_min min v(vout) from=14u to=17u
  let kick_failed = (vout_prekick lt -1e29) + (vout_kick lt -1e29) + (iload_kick lt -0.5) + (vout_kick_min lt -1e29)

  * ringing counted on a 0.5 mv hysteresis around the settled level
  let ring = (v(vout) - vout_kick) * 1e3
  let index = 0
  let points = length(time)
  let state = 0
  let kick_ring_count = 0
  let first_cross = 0
  let last_cross = 0
  while index lt points
    if time[index] gt 17u
      break
    end
    if time[index] gt 14u
      let crossed = 0
      if ring[index] gt 0.5
        if state lt 0
          let crossed = 1
        end
        let state = 1
      end
      if ring[index] lt -0.5
        if state gt 0
          let crossed = 1
        end
        let state = -1
      end
      if crossed gt 0
        let kick_ring_count = kick_ring_count + 1
        if kick_ring_count eq 1
          let first_cross = time[index]
        end
        let last_cross = time[index]
      end
    end
    let index = index + 1
  end

  if step_failed gt 0
    echo "load_step: step measurement failed, no step figures"
  else
    let iload_ma = iload_light * 1e3
    let iload_step_ma = iload_heavy * 1e3
    let step_ma = (iload_heavy - iload_light) * 1e3
    echo "iload_ma = $&iload_ma"
    echo "iload_step_ma = $&iload_step_ma"
    echo "step_ma = $&step_ma"
    if (vout_light lt 1.164) | (vout_light gt 1.236)
      echo "load_step: vout at 0.1 ma is outside 1.200 v +-3 %, no step figures"
    else
      let undershoot = (vout_light - vout_step_min) * 1e3
      let overshoot_release = (vout_release_max - vout_light) * 1e3
      echo "undershoot = $&undershoot"
      echo "overshoot_release = $&overshoot_release"
    end
  end

  if delay_failed gt 0
    echo "load_step: the pass current never fell behind the load or never caught up, no delay figure"
  else
    let pass_delay_ns = (pass_meet - 3.5u) * 1e9
    let pass_lag_ns = (pass_meet - 3u) * 1e9
    let deficit_max_ma = deficit_max * 1e3
    echo "pass_delay_ns = $&pass_delay_ns"
    echo "pass_lag_ns = $&pass_lag_ns"
    echo "deficit_max_ma = $&deficit_max_ma"
  end

  if kick_failed gt 0
    echo "load_step: kick measurement failed, no kick figures"
  else
    let kick_ma = (iload_kick - iload_light) * 1e3
    let kick_undershoot = (vout_prekick - vout_kick_min) * 1e3
    echo "kick_ma = $&kick_ma"
    echo "kick_undershoot = $&kick_undershoot"
    echo "kick_ring_count = $&kick_ring_count"
    if kick_ring_count gt 1
      let kick_ring_mhz = (kick_ring_count - 1) / (2 * (last_cross - first_cross)) / 1e6
      echo "kick_ring_mhz = $&kick_ring_mhz"
    end
  end
end
.endc
.end

bindr dc, vout over the load range, then vin down to 1.2 v at 5 ma
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

* supplies ramp up from zero, because an operating point with the supplies
* up failed to converge in about one mismatch sample in six
* and from 28 us vin falls to 1.5 v, then at 30 mv/us to 1.2 v at 5 ma, for the vin
* comparator's falling trip against the vin at which vout leaves 2 %. it then returns
* at the same rate from 1.35 v, under every rising trip, to 1.53 v for the rising trip
vin vin 0 pwl(0 0 2u {vdd} 28u {vdd} 29u 1.5 39u 1.2 40u 1.35 46u 1.53)
.csparam run_end=46u
vcore vcore 0 pwl(0 0 2u {vcore})
xref vref 0 bindr_tb_reference

* enables held high
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* load plateaus at 0, 0.5, 1, 2.5 and 5.05 ma, 500 ns edges
iset 0 set pwl(0 0 12u 0 12.5u 0.5m 16u 0.5m 16.5u 1m 20u 1m 20.5u 2.5m 24u 2.5m 24.5u 5.05m 28u 5.05m)
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* the power-up stopped with 'timestep too small' in some slow-corner samples
.option reltol=1e-4 trtol=1

.control
set num_threads=1
save vout vin vcore vin_ok vload#branch xdut.xcore.xbias.ns
let stop_time = 0
tran 5n $&run_end 0 20n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt run_end * 0.999
  echo "dc: the transient stopped at $&stop_time s, no figures"
else
  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  * the bias core's current as the voltage across its resistor, 74 mv at tt while it runs
  let bias_t = v(xdut.xcore.xbias.ns)*1e3
  let iload_t = i(vload)*1e3
  let bias_vr_mv = -1
  meas tran bias_vr_mv avg bias_t from=11u to=12u

  * vout averaged over the last microsecond of each plateau
  let vout_0ma = -1
  let vout_0m5 = -1
  let vout_1ma = -1
  let vout_2m5 = -1
  let vout_5ma = -1
  meas tran vout_0ma avg v(vout) from=11u to=12u
  meas tran vout_0m5 avg v(vout) from=15u to=16u
  meas tran vout_1ma avg v(vout) from=19u to=20u
  meas tran vout_2m5 avg v(vout) from=23u to=24u
  meas tran vout_5ma avg v(vout) from=27u to=28u
  let vouts = vector(5)
  let vouts[0] = vout_0ma
  let vouts[1] = vout_0m5
  let vouts[2] = vout_1ma
  let vouts[3] = vout_2m5
  let vouts[4] = vout_5ma
  let iload_max_ma = -1
  meas tran iload_max_ma avg iload_t from=27u to=28u
  if (vecmin(vouts) lt 0) | (iload_max_ma lt 0)
    echo "dc: a plateau measurement failed, no figures"
  else
    let vout_min = vecmin(vouts)
    let vout_max = vecmax(vouts)
    print vout_min vout_max iload_max_ma bias_vr_mv
  end

  * falling vin at 5 ma: the comparator's trip, read on vin_ok, against where vout leaves 2 %
  let half = v(vcore)[length(time) - 1] / 2
  let leaves = -1
  let trips = -1
  meas tran leaves when v(vout)=1.176 fall=1 td=28u
  meas tran trips when v(vin_ok)=$&half fall=1 td=28u
  if (leaves lt 0) | (trips lt 0)
    echo "dc: vout never left 2 % or vin_ok never fell on the vin ramp, no trip margin"
  else
    let vin_leaves = -1
    let vin_trips = -1
    meas tran vin_leaves find v(vin) at=$&leaves
    meas tran vin_trips find v(vin) at=$&trips
    let vin_hold = vin_leaves
    let trip_fall = vin_trips
    let vin_fall_margin = vin_trips - vin_leaves
    echo "vin_hold = $&vin_hold"
    echo "trip_fall = $&trip_fall"
    echo "vin_fall_margin = $&vin_fall_margin"
  end

  * rising vin: the comparator's rising trip
  let returns = -1
  meas tran returns when v(vin_ok)=$&half rise=1 td=40u
  if returns lt 0
    echo "dc: vin_ok never rose on the return of vin, no rising trip"
  else
    let vin_returns = -1
    meas tran vin_returns find v(vin) at=$&returns
    let trip_rise = vin_returns
    echo "trip_rise = $&trip_rise"
  end
end
.endc
.end

bindr vin_start, vin ramped up from 0 v with the core rail up and en_bias high, supply monitor with its bias
.include $ROOT/cells/bindr_monitor.sp
.include $ROOT/cells/bindr_bias.sp
.include $ROOT/cells/bindr_ls.sp
.include $ROOT/benches/bench_parts.inc
.param ramp=10u
.csparam run_end={2u + 1.2 * ramp}

* vin from 0 v to the corner's level over the ramp time
vin vin 0 pwl(0 0 1u 0 {1u + ramp} {vdd} {2u + 1.2 * ramp} {vdd})
vcore vcore 0 {vcore}
xref vref 0 bindr_tb_reference

* en_bias high through its shifter, the bias cell's other sinks fed from vin
ven ena 0 {vcore}
xbuf en_bias ena vcore 0 sg13g2_buf_1
xls vcore vin 0 en_bias rst bias_on bias_onb bindr_ls
xbias vin 0 bias_on vin vin vin ib_mon bindr_bias
xmon vin vcore 0 vref ib_mon bias_on por_n vin_ok rst bindr_monitor

* sequencer inputs
cpor por_n 0 20f
cok vin_ok 0 5f

.control
set num_threads=1
save vin vcore vin_ok
tran 5n $&run_end 0 20n

let stop_time = time[length(time) - 1]
if stop_time lt run_end * 0.999
  echo "vin_start: the transient stopped at $&stop_time s, no figures"
else
  * vin_ok high while vin is below 1.35 v, under every falling trip
  let half = v(vcore)[0] / 2
  let early = (v(vin_ok) gt half) * (v(vin) lt 1.35)
  let early_s = -1
  let rise_time = -1
  meas tran early_s integ early from=0 to=$&run_end
  meas tran rise_time when v(vin_ok)=$&half rise=last
  if (early_s lt 0) | (rise_time lt 0)
    echo "vin_start: vin_ok never rose, no figures"
  else
    let early_time = early_s * 1e6
    let trip_start = -1
    meas tran trip_start find v(vin) at=$&rise_time
    echo "early_time = $&early_time"
    echo "trip_start = $&trip_start"
  end
end
.endc
.end

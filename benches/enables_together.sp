bindr enables_together, en_bias, en_ota and release high together while vin ramps from 0 v in 10 us
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.param iload=5.05m

* core rail up first, then vin from 0 v to the corner's level from 2 to 12 us
vin vin 0 pwl(0 0 2u 0 12u {vdd})
vcore vcore 0 pwl(0 0 1u {vcore})
xref vref 0 bindr_tb_reference

* every enable high from the core rail, with no sequencer
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vin vcore vin_ok vload#branch
let run_end = 30u
tran 2n 30u 0 5n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt run_end * 0.999
  echo "enables_together: the transient stopped at $&stop_time s, no figures"
else
  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let peak = -1e30
  let settled = -1e30
  let load = -1
  meas tran peak max v(vout) from=2u to=30u
  meas tran settled avg v(vout) from=29u to=30u
  meas tran load avg i(vload) from=29u to=30u
  if (peak lt -1e29) | (settled lt -1e29) | (load lt -0.5)
    echo "enables_together: a measurement failed, no figures"
  else
    let iload_ma = load * 1e3
    let vout_peak = peak
    let vout_settled = settled
    let overshoot = (peak - settled) * 1e3
    echo "iload_ma = $&iload_ma"
    echo "vout_peak = $&vout_peak"
    echo "vout_settled = $&vout_settled"
    echo "overshoot = $&overshoot"
  end
end
.endc
.end

bindr dc, vout over the load range
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

* supplies ramp up from zero, because an operating point with the supplies
* up failed to converge in about one mismatch sample in six
vin vin 0 pwl(0 0 2u {vdd})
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
save vout vin vload#branch @n.xdut.xcore.xbias.xn1.nsg13_hv_nmos[ids]
let stop_time = 0
tran 5n 28u 0 5n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 27.98u
  echo "dc: the transient stopped at $&stop_time s, no figures"
else
  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let bias_t = @n.xdut.xcore.xbias.xn1.nsg13_hv_nmos[ids]*1e6
  let iload_t = i(vload)*1e3
  let bias_current_ua = -1
  meas tran bias_current_ua avg bias_t from=11u to=12u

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
    print vout_min vout_max iload_max_ma
  end
end
.endc
.end

bindr pass device, on-resistance at 5 ma with the gate at vss
.include $ROOT/benches/bench_parts.inc

vin vin 0 {vdd}

* gate pulled to vss through about the driver's output resistance
rgate gate 0 10k

xdut vin gate vout bindr_pass

* 5 ma set into the hv nmos mirror sink
iset 0 set dc 5m
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vin vout gate vload#branch
op

* a failed op leaves no vectors, so every figure is checked first
let iload = -1
let iload = i(vload)
if iload lt 1e-3
  echo "pass_ron: operating point failed or the sink is off, no figures"
else
  let iload_ma = iload * 1e3
  let vdrop_mv = (v(vin) - v(vout)) * 1e3
  let ron_ohm = (v(vin) - v(vout)) / iload
  echo "iload_ma = $&iload_ma"
  echo "vdrop_mv = $&vdrop_mv"
  echo "ron_ohm = $&ron_ohm"
end
.endc
.end

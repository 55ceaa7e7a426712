bindr dc, vout over the load range
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.option itl2=500

vin vin 0 {vdd}
vcore vcore 0 {vcore}
vref vref_src 0 0.5
rref vref_src vref 10k

* enables held high
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release bindr

* load
iset 0 set dc 0
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
op
let tail_vsd = v(vin) - v(xdut.xcore.xota.tail)
print tail_vsd
let vout_0ma = v(vout)
print vout_0ma
dc iset 0 5.05m 0.05m
let iload_ma = i(vload)*1e3
let vout_5ma = v(vout)[length(v(vout)) - 1]
print vout_5ma
meas dc vout_min min v(vout)
meas dc vout_max max v(vout)
meas dc iload_max_ma max iload_ma
.endc
.end

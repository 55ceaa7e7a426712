bindr dc, vout over the load range
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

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

* operating point at no load
op
let tail_vsd = v(vin) - v(xdut.xcore.xota.tail)
let tail_current_ua = (@n.xdut.xcore.xota.xmpt.nsg13_hv_pmos[ids] + @n.xdut.xcore.xota.xmpta.nsg13_hv_pmos[ids])*1e6
let bias_current_ua = @n.xdut.xcore.xbias.xn1.nsg13_hv_nmos[ids]*1e6
print tail_vsd tail_current_ua bias_current_ua
let vout_0ma = v(vout)
print vout_0ma

* load sweep as separate operating points, since a dc sweep lost
* convergence at the slow corner where the operating points converged
setplot const
let setpoints = vector(12)*0.5m
let setpoints[11] = 5.05m
let vouts = vector(12)
let iloads = vector(12)
let step = 0
while step < 12
  let setpoint = setpoints[step]
  alter iset dc = $&setpoint
  op
  set point = $curplot
  setplot const
  let vouts[step] = {$point}.v(vout)
  let iloads[step] = {$point}.i(vload)
  destroy {$point}
  let step = step + 1
end
let vout_5ma = vouts[11]
let vout_min = vecmin(vouts)
let vout_max = vecmax(vouts)
let iload_max_ma = vecmax(iloads)*1e3
print vout_5ma vout_min vout_max iload_max_ma
.endc
.end

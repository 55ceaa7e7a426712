bindr vin_ramp, vin slowly down to 1.2 v and back at 5 ma
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc
.param iload=5.05m

* wake at the corner's vin, then 8 mv/us from 1.52 v down to 1.2 v and back
vin vin 0 pwl(0 {vdd} 8u {vdd} 9u 1.52 49u 1.2 51u 1.2 91u 1.52 92u {vdd})
vcore vcore 0 {vcore}
xref vref 0 bindr_tb_reference

vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.001u {vcore})
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vin vcore pg vin_ok vload#branch
let run_end = 100u
tran 2n 100u 0 5n

* trips read where vin_ok crosses half the core rail
let half = v(vcore)[0] / 2
let iload_final = -1
let falls = -1
let rises = -1
meas tran iload_final avg i(vload) from=7u to=8u
meas tran falls when v(vin_ok)=$&half fall=1 td=9u
meas tran rises when v(vin_ok)=$&half rise=1 td=51u
if iload_final gt -0.5
  let iload_ma = iload_final * 1e3
  echo "iload_ma = $&iload_ma"
end
if (falls lt 0) | (rises lt 0)
  echo "vin_ramp: vin_ok missed a crossing, no trips"
else
  let trip_fall = -1
  let trip_rise = -1
  meas tran trip_fall find v(vin) at=$&falls
  meas tran trip_rise find v(vin) at=$&rises
  echo "trip_fall = $&trip_fall"
  echo "trip_rise = $&trip_rise"
end

* pg is judged over the whole run
let judge_from = vector(2)
let judge_to = vector(2)
let judge_from[0] = 0
let judge_to[0] = 51u
let judge_from[1] = 51u
let judge_to[1] = 100u

* wake before the ramp, and the return
let event_from = vector(2)
let event_to = vector(2)
let event_from[0] = 1u
let event_to[0] = 8u
let event_from[1] = 51u
let event_to[1] = 100u
.include $ROOT/benches/supply_check.ctl
.endc
.end

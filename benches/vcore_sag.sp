bindr vcore_sag, the core rail sags to 0.65 v and later dips to 0.3 v, each for 20 us
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc
.param iload=5.05m

vin vin 0 {vdd}
vcore vcore 0 pwl(0 0 1u {vcore} 8u {vcore} 9u 0.65 29u 0.65 30u {vcore} 40u {vcore} 41u 0.3 61u 0.3 62u {vcore})
xref vref 0 bindr_tb_reference

* clock and enable from their own sources, en held high throughout
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 dc {vcore}
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vin vcore pg por_n vload#branch
let run_end = 72u
* steps of 2 ns at most: with 5 ns the run stopped at fast and 5.05 mA, timestep too
* small at 62.0 us, where the OTA returns after the second dip
tran 2n 72u 0 2n

let iload_final = -1
meas tran iload_final avg i(vload) from=71u to=72u
if iload_final gt -0.5
  let iload_ma = iload_final * 1e3
  echo "iload_ma = $&iload_ma"
end

* pg is judged over the whole run
let judge_from = vector(2)
let judge_to = vector(2)
let judge_from[0] = 0
let judge_to[0] = 40u
let judge_from[1] = 40u
let judge_to[1] = 72u

* wake, the sag and the dip
let event_from = vector(3)
let event_to = vector(3)
let event_from[0] = 1u
let event_to[0] = 8u
let event_from[1] = 8u
let event_to[1] = 40u
let event_from[2] = 40u
let event_to[2] = 72u
.include $ROOT/benches/supply_check.ctl
.endc
.end

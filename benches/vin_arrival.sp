bindr vin_arrival, vin arrives with the core rail up and en high, is lost and arrives again
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc
.param iload=5m

* vin at 0 v until 10 us, up in 10 us, lost from 30 to 31 us, up again from 34 to 44 us
vin vin 0 pwl(0 0 10u 0 20u {vdd} 30u {vdd} 31u 0 34u 0 44u {vdd})
vcore vcore 0 pwl(0 0 1u {vcore})
xref vref 0 bindr_tb_reference

* clock and enable, en high from 1.5 us
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1.5u 0 1.501u {vcore})
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vin vcore pg vin_ok vload#branch
let run_end = 52u
tran 2n 52u 0 5n

let iload_final = -1
meas tran iload_final avg i(vload) from=51u to=52u
if iload_final gt -0.5
  let iload_ma = iload_final * 1e3
  echo "iload_ma = $&iload_ma"
end

* pg is judged while vin arrives; on its loss pg falls after the comparator and
* the clear, so vout leaves the band first, and that time is printed apart
let judge_from = vector(2)
let judge_to = vector(2)
let judge_from[0] = 0
let judge_to[0] = 30u
let judge_from[1] = 34u
let judge_to[1] = 52u
let loss_wrong = (v(pg) gt vecmax(v(vcore)) / 2) * ((v(vout) lt 1.176) | (v(vout) gt 1.224))
let loss_wrong_s = -1
meas tran loss_wrong_s integ loss_wrong from=30u to=34u
if loss_wrong_s gt -0.5
  let pg_late_loss = loss_wrong_s * 1e6
  echo "pg_late_loss = $&pg_late_loss"
end

* both arrivals
let event_from = vector(2)
let event_to = vector(2)
let event_from[0] = 10u
let event_to[0] = 30u
let event_from[1] = 34u
let event_to[1] = 52u
.include $ROOT/benches/supply_check.ctl
.endc
.end

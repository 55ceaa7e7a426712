bindr vin_arrival, vin arrives with the core rail up and en high, is lost in 10 us and arrives again
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc
.param iload=5.05m

* vin at 0 v until 5 us, up in 10 us, lost in 10 us from 25 us, up again from 37 to 47 us
vin vin 0 pwl(0 0 5u 0 15u {vdd} 25u {vdd} 35u 0 37u 0 47u {vdd})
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
let run_end = 56u
tran 2n 56u 0 5n

let iload_final = -1
meas tran iload_final avg i(vload) from=55u to=56u
if iload_final gt -0.5
  let iload_ma = iload_final * 1e3
  echo "iload_ma = $&iload_ma"
end

* pg is judged over the whole run, the loss as well
let judge_from = vector(2)
let judge_to = vector(2)
let judge_from[0] = 0
let judge_to[0] = 25u
let judge_from[1] = 25u
let judge_to[1] = 56u

* both arrivals
let event_from = vector(2)
let event_to = vector(2)
let event_from[0] = 5u
let event_to[0] = 25u
let event_from[1] = 37u
let event_to[1] = 56u
.include $ROOT/benches/supply_check.ctl

* vin_ok high while vin is below 1.30 v, below the 1.309 v at which vout left 2 % at 5 ma in the worst of 30 samples.
* the falling trip of 1.385 v is not the level, because the comparator lags a fall of
* 0.15 v/us by about 0.3 us and reads absent near 1.34 v at slow. vin_ok is read against
* half the core rail as the sequencer's pins are, at least a quarter of its level
if stop_time ge run_end * 0.999
  let pin_half = v(vcore) / 2
  let pin_floor = vecmax(v(vcore)) / 4
  let pin_half = pin_half * (pin_half ge pin_floor) + pin_floor * (pin_half lt pin_floor)
  let early = (v(vin_ok) gt pin_half) * (v(vin) lt 1.30)
  let early_s = -1
  meas tran early_s integ early from=0 to=$&run_end
  if early_s lt 0
    echo "vin_arrival: vin_ok measurement failed, no vin_ok_early"
  else
    let vin_ok_early = early_s * 1e6
    echo "vin_ok_early = $&vin_ok_early"
  end
end
.endc
.end

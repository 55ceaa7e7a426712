bindr por, vcore ramped up and down, stepped up, and dipped, with vin up and the vin comparator off
.include $ROOT/cells/bindr_monitor.sp
.include $ROOT/benches/bench_parts.inc

* ramp up from 1 to 6 us, down from 10 to 20 us, step up at 25 us,
* dip to 0.3 v from 35 to 37 us, after which por_n must go low before it rises again
vcore vcore 0 pwl(0 0 1u 0 6u {vcore} 10u {vcore} 20u 0 25u 0 25.1u {vcore}
+ 35u {vcore} 35.1u 0.3 37u 0.3 37.1u {vcore})
vin vin 0 {vdd}
xref vref 0 bindr_tb_reference
xmon vin vcore 0 vref ib 0 por_n vin_ok rst bindr_monitor

* sequencer inputs and the three shifters' reset gates, with their wiring
cpor por_n 0 20f
cok vin_ok 0 5f
crst rst 0 10f

.control
set num_threads=1
save vcore por_n
let stop_time = 0
tran 1n 45u 0 5n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 44.95u
  echo "por: the transient stopped at $&stop_time s, no figures"
else
  * por_n against half of vcore, offset by 1 mV since meas finds no crossing of 0 here
  let margin = v(por_n) - v(vcore) / 2

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let t_on = -1
  let t_off = -1
  let t_step = -1
  let t_dip_low = -1
  let t_dip_high = -1
  meas tran t_on when margin=1m rise=1
  meas tran t_off when margin=1m fall=1 td=10u
  meas tran t_step when margin=1m rise=1 td=25u
  meas tran t_dip_low when margin=1m fall=1 td=35u
  meas tran t_dip_high when margin=1m rise=1 td=35u
  if (t_on lt 0) | (t_off lt 0) | (t_step lt 0) | (t_dip_low lt 0) | (t_dip_high lt 0)
    echo "por: por_n missed a crossing, no figures"
  else
    let level_on = -1
    let level_off = -1
    meas tran level_on find v(vcore) at=$&t_on
    meas tran level_off find v(vcore) at=$&t_off
    let vcore_on = level_on
    let vcore_off = level_off
    let delay = (t_step - 25.05u) * 1e6
    let dip_reset = (t_dip_high - t_dip_low) * 1e6
    echo "vcore_on = $&vcore_on"
    echo "vcore_off = $&vcore_off"
    echo "delay = $&delay"
    echo "dip_reset = $&dip_reset"
  end
end
.endc
.end

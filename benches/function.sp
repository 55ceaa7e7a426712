bindr function, wake, load steps, power-down and a second wake with the sequencer co-simulated
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* clock, and en up at 1 us, down at 25 us, up again at 28 us
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1u 0 1.001u {vcore} 25u {vcore} 25.001u 0 28u 0 28.001u {vcore})
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* load steps between 0.1 and 5 ma, 500 ns edges
iset 0 set pwl(0 0.1m 7u 0.1m 7.5u 5.05m 11.5u 5.05m 12u 0.1m 16u 0.1m 16.5u 5.05m 20.5u 5.05m 21u 0.1m 33u 0.1m 33.5u 5.05m)
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vcore en pg vload#branch
let stop_time = 0
tran 1n 38u 0 2n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 37.962u
  echo "function: the transient stopped at $&stop_time s, no figures"
else
  let half = v(vcore)[0] / 2
  let error_pct = abs(v(vout) - 1.2) / 1.2 * 100

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let pg_first = -1
  let pg_second = -1
  let pg_fall = -1
  let en_first = -1
  let en_second = -1
  let vout_off = -1e30
  let iload_light = -1
  let iload_heavy = -1
  meas tran en_first when v(en)=$&half rise=1
  meas tran en_second when v(en)=$&half rise=2
  meas tran pg_first when v(pg)=$&half rise=1
  meas tran pg_second when v(pg)=$&half rise=2
  meas tran pg_fall when v(pg)=$&half fall=1
  meas tran vout_off find v(vout) at=28u
  meas tran iload_light avg i(vload) from=14u to=16u
  meas tran iload_heavy avg i(vload) from=19.5u to=20.5u
  let sequence_failed = (en_first lt 0) + (en_second lt 0) + (pg_first lt 0) + (pg_second lt 0)
  let sequence_failed = sequence_failed + (pg_fall lt 0) + (vout_off lt -1e29) + (iload_light lt -0.5) + (iload_heavy lt -0.5)

  * settled windows, from just after pg or 3 us after a load edge ends to the next edge
  let window_start = vector(7)
  let window_end = vector(7)
  let window_start[0] = pg_first + 50n
  let window_end[0] = 7u
  let window_start[1] = 10.5u
  let window_end[1] = 11.5u
  let window_start[2] = 15u
  let window_end[2] = 16u
  let window_start[3] = 19.5u
  let window_end[3] = 20.5u
  let window_start[4] = 24u
  let window_end[4] = 25u
  let window_start[5] = pg_second + 50n
  let window_end[5] = 33u
  let window_start[6] = 36.5u
  let window_end[6] = 38u

  * a window counts only when pg stays high over all of it
  let windows_judged = 0
  let windows_failed = 0
  let error = 0
  let window = 0
  if sequence_failed eq 0
    while window lt 7
      let from_time = window_start[window]
      let to_time = window_end[window]
      let window_error = -1
      let window_pg = -1e30
      if to_time gt from_time
        meas tran window_error max error_pct from=$&from_time to=$&to_time
        meas tran window_pg min v(pg) from=$&from_time to=$&to_time
      end
      if (window_error lt 0) | (window_pg lt -1e29)
        let windows_failed = windows_failed + 1
      else
        if window_pg gt half
          let windows_judged = windows_judged + 1
          if window_error gt error
            let error = window_error
          end
        end
      end
      let window = window + 1
    end
  end

  if (sequence_failed gt 0) | (windows_failed gt 0) | (windows_judged eq 0)
    echo "function: sequence or window measurement failed, no error figure"
  else
    let iload_ma = iload_light * 1e3
    let iload_step_ma = iload_heavy * 1e3
    let pg_time = (pg_first - en_first) * 1e6
    let pg_time_second = (pg_second - en_second) * 1e6
    let pg_low_time = pg_fall * 1e6
    echo "iload_ma = $&iload_ma"
    echo "iload_step_ma = $&iload_step_ma"
    echo "pg_time = $&pg_time"
    echo "pg_time_second = $&pg_time_second"
    echo "pg_low_time = $&pg_low_time"
    echo "vout_off = $&vout_off"
    echo "windows_judged = $&windows_judged"
    echo "error = $&error"
  end
end
.endc
.end

bindr wake, sequencer co-simulated, into 5 ma
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* clock and enable. en rises with a clock edge, which the synchroniser takes at once,
* or en_delay after it, which it takes one period later
.param en_delay=0
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 {1u + en_delay} 0 {1.001u + en_delay} {vcore})
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* load set from the start, the mirror carries nothing until vout rises
.param iload=5.05m
iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

.control
set num_threads=1
save vout vcore en pg release xdut.xcore.x vload#branch
let stop_time = 0
tran 1n 8u 0 2n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 7.992u
  echo "wake: the transient stopped at $&stop_time s, no figures"
else
  let half = v(vcore)[0] / 2
  let outside = (v(vout) lt 1.176) | (v(vout) gt 1.224)
  let final_outside = outside[length(outside) - 1]

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let en_rise = -1
  let pg_rise = -1
  let band_entry = -1
  let release_rise = -1
  let x_release = -1e30
  let vout_final = -1e30
  let vout_top = -1e30
  let iload_final = -1
  meas tran en_rise when v(en)=$&half rise=1
  meas tran pg_rise when v(pg)=$&half rise=1
  meas tran band_entry when outside=0.5 fall=last
  meas tran release_rise when v(release)=$&half rise=1
  meas tran x_release find v(xdut.xcore.x) when v(release)=$&half rise=1
  meas tran vout_final avg v(vout) from=7.5u to=8u
  meas tran vout_top max v(vout) from=0 to=8u
  meas tran iload_final avg i(vload) from=7.5u to=8u

  if (vout_final lt -1e29) | (vout_top lt -1e29) | (iload_final lt -0.5)
    echo "wake: vout measurement failed, no vout figures"
  else
    let iload_ma = iload_final * 1e3
    let vout_settled = vout_final
    let vout_peak = vout_top
    echo "iload_ma = $&iload_ma"
    echo "vout_settled = $&vout_settled"
    echo "vout_peak = $&vout_peak"

    * a regulator that never woke has no overshoot to speak of
    if final_outside gt 0
      echo "wake: vout ends outside 1.200 v +-2 %, no overshoot"
    else
      let overshoot = (vout_top - vout_final) * 1e3
      echo "overshoot = $&overshoot"
    end
  end

  if (en_rise lt 0) | (pg_rise lt 0)
    echo "wake: en or pg never rose, no pg_time"
  else
    let pg_time = (pg_rise - en_rise) * 1e6
    echo "pg_time = $&pg_time"
  end

  * band entry counts only if vout ends inside the band
  if (en_rise lt 0) | (pg_rise lt 0) | (band_entry lt 0) | (final_outside gt 0)
    echo "wake: vout never settled inside 1.200 v +-2 % with pg high, no wake_time"
  else
    let ready = band_entry
    if pg_rise gt band_entry
      let ready = pg_rise
    end
    let wake_time = (ready - en_rise) * 1e6
    let band_time = (band_entry - en_rise) * 1e6
    echo "wake_time = $&wake_time"
    echo "band_time = $&band_time"
  end

  if (en_rise lt 0) | (release_rise lt 0) | (x_release lt -1e29)
    echo "wake: release never rose, no x_at_release"
  else
    let x_at_release = x_release
    let release_time = (release_rise - en_rise) * 1e6
    echo "x_at_release = $&x_at_release"
    echo "release_time = $&release_time"
  end
end
.endc
.end

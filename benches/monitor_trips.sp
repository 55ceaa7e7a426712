bindr monitor_trips, the supply monitor alone with vin ramped slowly through both trips, then a fast fall
.include $ROOT/cells/bindr_monitor.sp
.include $ROOT/benches/bench_parts.inc

* vin up with the core rail, then at 8 mv/us from 1.44 v down to 1.34 v and up to 1.47 v,
* back to the corner's level, and from 40 us a fall at 0.6 v/us to 1.2 v
vin vin 0 pwl(0 0 1u {vdd} 4u {vdd} 5u 1.44 17.5u 1.34 33.75u 1.47 35u {vdd} 40u {vdd}
+ {40u + (vdd - 1.2) / 0.6e6} 1.2)
.csparam fall_start=40u
.csparam run_end={41u + (vdd - 1.2) / 0.6e6}
vcore vcore 0 pwl(0 0 1u {vcore})
xref vref 0 bindr_tb_reference

* enable from vin, and the bias cell's 1 ua monitor sink as a unit mirror of its own
ren vin en 1k
iref 0 ibset 1u
xmibd ibset ibset 0 0 sg13_hv_nmos w=2u l=2u
xmib ib ibset 0 0 sg13_hv_nmos w=2u l=2u

xdut vin vcore 0 vref ib en por_n vin_ok rst bindr_monitor

* the sequencer's inputs and the three shifters' reset gates, with their wiring
cpor por_n 0 20f
cok vin_ok 0 5f
crst rst 0 45f

.control
set num_threads=1
save vin vcore vin_ok vin#branch
tran 2n $&run_end 0 10n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt run_end * 0.999
  echo "monitor_trips: the transient stopped at $&stop_time s, no figures"
else
  let half = v(vcore)[length(time) - 1] / 2

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let falls = -1
  let rises = -1
  let crosses = -1
  let supply = -1
  meas tran falls when v(vin_ok)=$&half fall=1 td=5u
  meas tran rises when v(vin_ok)=$&half rise=1 td=17.5u
  meas tran crosses when v(vin_ok)=$&half fall=1 td=$&fall_start
  meas tran supply avg vin#branch from=3u to=4u
  if supply gt -1
    let iin_ua = -supply * 1e6
    echo "iin_ua = $&iin_ua"
  end

  * vin_ok must change exactly once each way over the slow ramps
  let above = v(vin_ok) gt half
  let edges = 0
  let index = 1
  let points = length(time)
  while index lt points
    if (time[index] gt 5u) & (time[index] lt 35u)
      if above[index] ne above[index - 1]
        let edges = edges + 1
      end
    end
    let index = index + 1
  end
  let extra_edges = edges - 2
  if edges lt 2
    echo "monitor_trips: vin_ok changed $&edges times on the slow ramps, no chatter figure"
  else
    echo "extra_edges = $&extra_edges"
  end

  if (falls lt 0) | (rises lt 0)
    echo "monitor_trips: vin_ok missed a crossing, no trips"
  else
    let vin_falls = -1
    let vin_rises = -1
    meas tran vin_falls find v(vin) at=$&falls
    meas tran vin_rises find v(vin) at=$&rises
    let trip_fall = vin_falls
    let trip_rise = vin_rises
    let hysteresis = (trip_rise - trip_fall) * 1e3
    echo "trip_fall = $&trip_fall"
    echo "trip_rise = $&trip_rise"
    echo "hysteresis = $&hysteresis"

    * the fast fall's delay from vin crossing the slow falling trip to vin_ok falling
    let passes = -1
    meas tran passes when v(vin)=$&trip_fall fall=1 td=$&fall_start
    if (passes lt 0) | (crosses lt 0)
      echo "monitor_trips: no crossing on the fast fall, no delay"
    else
      let fall_delay = (crosses - passes) * 1e9
      echo "fall_delay = $&fall_delay"
    end
  end
end
.endc
.end

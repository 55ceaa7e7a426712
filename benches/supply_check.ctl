* pg against vout over the judged windows, and the vout peak over its settled level
* after each supply event. The deck sets run_end, the windows judge_from and judge_to,
* and the events event_from and event_to; vout is settled over the last microsecond
* of each event.

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt run_end * 0.999
  echo "supply: the transient stopped at $&stop_time s, no figures"
else
  let band_low = 1.176
  let band_high = 1.224
  * pg against half the core rail's level, as the sequencer's clear reads por_n
  let pg_half = vecmax(v(vcore)) / 2
  let pg_high = v(pg) gt pg_half
  let outside = (v(vout) lt band_low) | (v(vout) gt band_high)
  let pg_wrong = pg_high * outside

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let pg_outside = 0
  let pg_high_time = 0
  let windows_failed = 0
  let window = 0
  while window lt length(judge_from)
    let from_time = judge_from[window]
    let to_time = judge_to[window]
    let pg_wrong_s = -1
    let pg_high_s = -1
    meas tran pg_wrong_s integ pg_wrong from=$&from_time to=$&to_time
    meas tran pg_high_s integ pg_high from=$&from_time to=$&to_time
    if (pg_wrong_s lt 0) | (pg_high_s lt 0)
      let windows_failed = windows_failed + 1
    else
      let pg_outside = pg_outside + pg_wrong_s * 1e6
      let pg_high_time = pg_high_time + pg_high_s * 1e6
    end
    let window = window + 1
  end
  if windows_failed gt 0
    echo "supply: pg measurement failed, no pg figures"
  else
    echo "pg_outside = $&pg_outside"
    echo "pg_high_time = $&pg_high_time"
  end

  let overshoot = -1e30
  let events_failed = 0
  let event = 0
  while event lt length(event_from)
    let from_time = event_from[event]
    let to_time = event_to[event]
    let settle_from = to_time - 1u
    let event_peak = -1e30
    let event_settled = -1e30
    let event_pg = -1
    meas tran event_peak max v(vout) from=$&from_time to=$&to_time
    meas tran event_settled avg v(vout) from=$&settle_from to=$&to_time
    meas tran event_pg min pg_high from=$&settle_from to=$&to_time

    * an event counts only if vout settles inside the band with pg high
    if (event_peak lt -1e29) | (event_settled lt band_low) | (event_settled gt band_high) | (event_pg lt 0.5)
      let events_failed = events_failed + 1
      echo "supply: vout or pg not settled after the event from $&from_time s"
    else
      let event_overshoot = (event_peak - event_settled) * 1e3
      echo "vout_settled = $&event_settled"
      echo "vout_peak = $&event_peak"
      if event_overshoot gt overshoot
        let overshoot = event_overshoot
      end
    end
    let event = event + 1
  end
  if events_failed eq 0
    echo "overshoot = $&overshoot"
  end
end

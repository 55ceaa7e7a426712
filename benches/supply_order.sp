bindr supply_order, vin up with vcore at 0 v, then vcore up with en held high, then vcore lost and back
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.include $ROOT/benches/seq_cosim.inc

* vin up from 1 to 6 us, vcore up from 20 to 25 us, lost from 60 to 65 us, back from 130 to 135 us
vin vin 0 pwl(0 0 1u 0 6u {vdd})
vcore vcore 0 pwl(0 0 20u 0 25u {vcore} 60u {vcore} 65u 0 130u 0 135u {vcore})
xref vref 0 bindr_tb_reference

* clock and enable from their own sources, en held high throughout
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 dc {vcore}
ren en_src en 1k

xseq clk en por_n vin_ok vcore 0 en_bias en_ota release pg bindr_seq_tb
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* sink present, set to nothing, so nothing holds vout down
iset 0 set dc 0
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* when vcore is lost at fast the run stopped with timestep too small at 63.6 us, as the
* power-on reset shuts the regulator down, so the truncation tolerance is tightened to
* approach it in short steps
.option method=gear reltol=1e-4 trtol=1

.control
set num_threads=1
* every supply is 0 v at the start, so the run starts from every node at 0 v (uic) with no
* operating point. the transient method stopped there at slow, with a newton run ahead of it
* as well once the vin divider had 37 units (doc/notes/operating-point-fallback.md)
save vout vin vcore pg vin_ok xdut.xcore.rel vin#branch vload#branch
let stop_time = 0
tran 1n 145u 0 5n uic

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 144.85u
  echo "supply_order: the transient stopped at $&stop_time s, no figures"
else
  let supply = -i(vin)
  let half = v(vcore)[length(time) - 1] / 2

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let supply_low = -1
  let supply_up = -1
  let supply_lost = -1
  let vout_low_max = -1e30
  let vout_up = -1e30
  let vout_lost_max = -1e30
  let load_avg = -1
  let vcore_off = -1
  let vcore_first = -1
  let vcore_second = -1
  let pg_first = -1
  let pg_second = -1
  meas tran supply_low avg supply from=15u to=20u
  meas tran vout_low_max max v(vout) from=0 to=20u
  meas tran supply_up avg supply from=50u to=60u
  meas tran vout_up avg v(vout) from=50u to=60u
  meas tran supply_lost avg supply from=110u to=130u
  meas tran vout_lost_max max v(vout) from=110u to=130u
  meas tran load_avg avg i(vload) from=50u to=60u

  * core rail at which release leaves the vin side
  let rel_half = v(vin)[length(time) - 1] / 2
  meas tran vcore_off find v(vcore) when v(xdut.xcore.rel)=$&rel_half fall=1

  * with en held high the count must start from zero each time vcore comes up, so pg
  * rises no sooner than the full count of 40 clock periods after vcore crosses half its level
  meas tran vcore_first when v(vcore)=$&half rise=1
  meas tran vcore_second when v(vcore)=$&half rise=2
  meas tran pg_first when v(pg)=$&half rise=1 td=$&vcore_first
  meas tran pg_second when v(pg)=$&half rise=1 td=$&vcore_second

  if (supply_low lt -0.5) | (vout_low_max lt -1e29)
    echo "supply_order: vcore-low measurement failed, no figures for it"
  else
    let iin_vcore_low_ua = supply_low * 1e6
    let vout_max_vcore_off = vout_low_max
    echo "iin_vcore_low_ua = $&iin_vcore_low_ua"
    echo "vout_max_vcore_off = $&vout_max_vcore_off"
  end

  if (supply_up lt -0.5) | (vout_up lt -1e29) | (load_avg lt -0.5)
    echo "supply_order: vcore-up measurement failed, no figures for it"
  else
    let iin_vcore_up_ua = supply_up * 1e6
    let vout_vcore_up = vout_up
    let iload_ma = load_avg * 1e3
    echo "iload_ma = $&iload_ma"
    echo "iin_vcore_up_ua = $&iin_vcore_up_ua"
    echo "vout_vcore_up = $&vout_vcore_up"
  end

  * with no load vout decays through the divider in about 12 us, so it is judged from
  * 45 us after vcore reaches 0 v
  if (supply_lost lt -0.5) | (vout_lost_max lt -1e29)
    echo "supply_order: vcore-lost measurement failed, no figures for it"
  else
    let iin_vcore_lost_ua = supply_lost * 1e6
    let vout_max_vcore_lost = vout_lost_max
    echo "iin_vcore_lost_ua = $&iin_vcore_lost_ua"
    echo "vout_max_vcore_lost = $&vout_max_vcore_lost"
  end

  if vcore_off lt 0
    echo "supply_order: release never fell below half vin, no core-rail threshold"
  else
    let vcore_release_off = vcore_off
    echo "vcore_release_off = $&vcore_release_off"
  end

  if (vout_low_max lt -1e29) | (vout_lost_max lt -1e29)
    echo "supply_order: no vout_max_vcore_low"
  else
    let vout_max_vcore_low = vout_low_max
    if vout_lost_max gt vout_low_max
      let vout_max_vcore_low = vout_lost_max
    end
    echo "vout_max_vcore_low = $&vout_max_vcore_low"
  end

  * the earlier of the two starts is the worse
  if (vcore_first lt 0) | (vcore_second lt 0) | (pg_first lt 0) | (pg_second lt 0)
    echo "supply_order: pg or vcore never crossed half the core rail, no start figure"
  else
    let pg_start_first = (pg_first - vcore_first) * 1e6
    let pg_start_second = (pg_second - vcore_second) * 1e6
    let pg_start = pg_start_first
    if pg_start_second lt pg_start_first
      let pg_start = pg_start_second
    end
    echo "pg_start_first = $&pg_start_first"
    echo "pg_start_second = $&pg_start_second"
    echo "pg_start = $&pg_start"
  end

  * vin_ok high while vin is below 1.30 v, below the 1.309 v at which vout left 2 % at 5 ma in the worst of 30 samples.
  * the falling trip of 1.385 v is not the level, because the comparator lags a fall of
  * 0.15 v/us by about 0.3 us and reads absent near 1.34 v at slow. vin_ok is read against
  * half the core rail as the sequencer's pins are, at least a quarter of its level
  let pin_half = v(vcore) / 2
  let pin_floor = vecmax(v(vcore)) / 4
  let pin_half = pin_half * (pin_half ge pin_floor) + pin_floor * (pin_half lt pin_floor)
  let early = (v(vin_ok) gt pin_half) * (v(vin) lt 1.30)
  let early_s = -1
  meas tran early_s integ early from=0 to=145u
  if early_s lt 0
    echo "supply_order: vin_ok measurement failed, no vin_ok_early"
  else
    let vin_ok_early = early_s * 1e6
    echo "vin_ok_early = $&vin_ok_early"
  end
end
.endc
.end

bindr bias_start, bias start-up in the top cell from en_bias and from a slow vin ramp
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

.param ten=2u tramp=10u tslope=100u

xsupply vin vcore vref 0 bindr_tb_supplies

* en_bias step with vin already up, en_ota and release low
ven en_source 0 pwl(0 0 {ten} 0 {ten+1n} {vcore})
ren en_source ena 1k
roff off 0 1k
xen vcore 0 ena off off en_bias en_ota release bindr_tb_enables
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr
iset 0 set dc 0
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* slow vin ramp with en_bias held high
vin_ramp vin_ramp 0 pwl(0 0 {tramp} 0 {tramp+tslope} {vdd})
ren_ramp vcore ena_ramp 1k
roff_ramp off_ramp 0 1k
xen_ramp vcore 0 ena_ramp off_ramp off_ramp en_bias_ramp en_ota_ramp release_ramp bindr_tb_enables
xramp vin_ramp 0 vout_ramp vref vcore en_bias_ramp en_ota_ramp release_ramp por_n_ramp vin_ok_ramp bindr
iset_ramp 0 set_ramp dc 0
xsink_ramp sink_ramp set_ramp 0 bindr_tb_sink
vload_ramp vout_ramp sink_ramp 0

.option method=gear reltol=1e-4

.control
set num_threads=1
save vin vin_ramp vcore v.xsupply.vin#branch vin_ramp#branch vload#branch
save xdut.xcore.xbias.ns xramp.xcore.xbias.ns
let stop_time = 0
tran 1n 120u 0 10n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 119.88u
  echo "bias_start: the transient stopped at $&stop_time s, no figures"
else
  * core current as the voltage across the core's resistor, which a drawn cell keeps by name
  let core = v(xdut.xcore.xbias.ns)
  let core_ramp = v(xramp.xcore.xbias.ns)
  let supply = -i(v.xsupply.vin)
  let ten = 2u

  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let core_final = -1
  let ramp_final = -1
  let core_off = -1
  let supply_off = -1
  let supply_on = -1
  let load_avg = -1
  meas tran core_final avg core from=9u to=10u
  meas tran ramp_final avg core_ramp from=119u to=120u
  meas tran core_off avg core from=1u to=2u
  meas tran supply_off avg supply from=1u to=2u
  meas tran supply_on avg supply from=9u to=10u
  meas tran load_avg avg i(vload) from=9u to=10u

  * settling after the en_bias step, within 10 % of the final current. A core left in its
  * zero state carries nanoamps, so under 10 mv across the resistor (about 0.5 ua) counts as no start.
  let settled = -1
  if core_final gt 10m
    let outside = (abs(core - core_final) gt 0.1 * core_final) | (time lt ten)
    meas tran settled when outside=0.5 fall=last
    if outside[length(outside) - 1] gt 0
      let settled = -1
    end
  end

  * settling after vin passes 95 % of its final value
  let vin_high = -1
  let settled_ramp = -1
  let vin_trip = 0.95 * v(vin)[0]
  meas tran vin_high when v(vin_ramp)=$&vin_trip rise=1
  if (ramp_final gt 10m) & (vin_high gt 0)
    let outside_ramp = (abs(core_ramp - ramp_final) gt 0.1 * ramp_final) | (time lt vin_high)
    meas tran settled_ramp when outside_ramp=0.5 fall=last
    if outside_ramp[length(outside_ramp) - 1] gt 0
      let settled_ramp = -1
    end
  end

  if settled lt 0
    echo "bias_start: the core current never settled after the en_bias step"
  else
    let start_step = (settled - ten) * 1e6
    if start_step lt 0
      let start_step = 0
    end
    echo "start_time = $&start_step"
  end
  if settled_ramp lt 0
    echo "bias_start: the core current never settled after the vin ramp"
  else
    * the crossing is interpolated across the forced edge at vin_high and can land a few ns
    * before it, so the time is clipped at 0
    let start_ramp = (settled_ramp - vin_high) * 1e6
    if start_ramp lt 0
      let start_ramp = 0
    end
    echo "start_time = $&start_ramp"
  end

  if (core_final lt 0) | (ramp_final lt 0) | (core_off lt -0.5) | (supply_off lt 0) | (supply_on lt 0) | (load_avg lt -0.5)
    echo "bias_start: current measurement failed, no current figures"
  else
    let bias_vr_mv = core_final * 1e3
    let bias_vr_ramp_mv = ramp_final * 1e3
    let bias_vr_off_mv = core_off * 1e3
    let iin_off_ua = supply_off * 1e6
    let iin_bias_ua = supply_on * 1e6
    let iload_ma = load_avg * 1e3
    echo "iload_ma = $&iload_ma"
    echo "bias_vr_mv = $&bias_vr_mv"
    echo "bias_vr_ramp_mv = $&bias_vr_ramp_mv"
    echo "bias_vr_off_mv = $&bias_vr_off_mv"
    echo "iin_off_ua = $&iin_off_ua"
    echo "iin_bias_ua = $&iin_bias_ua"
  end
end
.endc
.end

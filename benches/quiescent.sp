bindr quiescent, vin current at no load
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* enables held high
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* sink present, set to nothing
iset 0 set dc 0
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* the zero-load operating point fails at the slow corner with the default integration
.option method=gear reltol=1e-4

.control
set num_threads=1
save vout v.xsupply.vin#branch vload#branch xdut.xcore.xbias.ns
let stop_time = 0
tran 10n 20u 0 50n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 19.98u
  echo "quiescent: the transient stopped at $&stop_time s, no figures"
else
  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let supply = -i(v.xsupply.vin)
  * the bias core's current as the voltage across its resistor
  let core = v(xdut.xcore.xbias.ns)
  let supply_avg = -1
  let load_avg = -1
  let vout_avg = -1
  let core_avg = -1
  meas tran supply_avg avg supply from=15u to=20u
  meas tran load_avg avg i(vload) from=15u to=20u
  meas tran vout_avg avg v(vout) from=15u to=20u
  meas tran core_avg avg core from=15u to=20u
  if (supply_avg lt -0.5) | (load_avg lt -0.5) | (vout_avg lt -0.5) | (core_avg lt 0)
    echo "quiescent: measurement failed, no figures"
  else
    let iload_ma = load_avg * 1e3
    let vout_idle = vout_avg
    let bias_vr_mv = core_avg * 1e3
    echo "iload_ma = $&iload_ma"
    echo "vout_idle = $&vout_idle"
    echo "bias_vr_mv = $&bias_vr_mv"

    * a bias left in its zero state by a failed op draws little, so iq counts only while vout regulates
    if (vout_avg lt 1.164) | (vout_avg gt 1.236)
      echo "quiescent: vout is outside 1.200 v +-3 %, no iq"
    else
      let iq = supply_avg * 1e6
      echo "iq = $&iq"
    end
  end
end
.endc
.end

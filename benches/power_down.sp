bindr power_down, vin current with every enable low after 10 us of regulation
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* enables high for 10 us, then low with the core rail up, so every node starts from
* a regulating state rather than from an operating point with the enables low
ven en_src 0 pwl(0 {vcore} 10u {vcore} 10.1u 0)
ren en_src ena 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok bindr

* sink present, set to nothing
iset 0 set dc 0
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* steps of 10 ns at most, since the enables falling stopped the slow corner with
* timestep too small at the reference pin with 50 ns
.control
set num_threads=1
save vout v.xsupply.vin#branch v.xsupply.vcore#branch v.xsupply.xref.vref#branch vload#branch
let stop_time = 0
tran 10n 60u 0 10n

* an aborted transient leaves short vectors that meas still reads, so its end is checked first
let stop_time = time[length(time) - 1]
if stop_time lt 59.94u
  echo "power_down: the transient stopped at $&stop_time s, no figures"
else
  * a failed meas keeps whatever its vector held, so each result starts at a value it cannot take
  let supply = -i(v.xsupply.vin)
  let core = -i(v.xsupply.vcore)
  let reference = -i(v.xsupply.xref.vref)
  let supply_avg = -1
  let core_avg = -1
  let load_avg = -1
  let vout_avg = -1
  let reference_avg = -1e30
  meas tran supply_avg avg supply from=55u to=60u
  meas tran core_avg avg core from=55u to=60u
  meas tran load_avg avg i(vload) from=55u to=60u
  meas tran vout_avg avg v(vout) from=55u to=60u
  meas tran reference_avg avg reference from=55u to=60u
  if (supply_avg lt -0.5) | (core_avg lt -0.5) | (load_avg lt -0.5) | (vout_avg lt -0.5) | (reference_avg lt -1e29)
    echo "power_down: measurement failed, no figures"
  else
    let ipd = supply_avg * 1e6
    let icore_pd_ua = core_avg * 1e6
    let iload_ma = load_avg * 1e3
    let vout_pd = vout_avg
    * either direction counts, the reference is shared
    let iref_pd_ua = abs(reference_avg) * 1e6
    echo "iload_ma = $&iload_ma"
    echo "vout_pd = $&vout_pd"
    echo "icore_pd_ua = $&icore_pd_ua"
    echo "ipd = $&ipd"
    echo "iref_pd_ua = $&iref_pd_ua"
  end
end
.endc
.end

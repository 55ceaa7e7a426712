bindr loop, double injection at fb and in the cc branch
.include $ROOT/cells/bindr.sp
.include $ROOT/benches/bench_parts.inc
.param iload=0

xsupply vin vcore vref 0 bindr_tb_supplies
ren ena vcore 1k
xen vcore 0 ena ena ena en_bias en_ota release bindr_tb_enables

* loop opened at fb (fb_div to fb_ota) and at cc (cc_cap to cc_ota)
xdut vin 0 vout vref vcore en_bias en_ota release por_n vin_ok fb_div fb_ota cc_cap cc_ota bindr_core
vfb fb_ota fb_div dc 0 ac 0
ifb 0 fb_div dc 0 ac 0
vcc cc_ota cc_cap dc 0 ac 0
icc 0 cc_cap dc 0 ac 0

iset 0 set dc {iload}
xsink sink set 0 bindr_tb_sink
vload vout sink 0

* with the default reltol the operating point at 0.1 ma failed to converge at ss
* with bcs passives, -40 c and 1.5 v
.option reltol=1e-4

.control
set num_threads=1
compose loads values 0 0.1m 0.25m 0.5m 1m 1.5m 2m 3m 5.05m
let step = 0
while step < length(loads)
  let il = loads[step]

  * gate drive from a second point 10 % and 10 ua heavier. the diode carries
  * one eighth of the pass current, so r_drive is 8 dvgate/dipass; it leaves
  * out the diode's and driver's gds, a few percent
  let il_up = il*1.1 + 10u
  alterparam iload = $&il_up
  reset
  op
  let gate_up = v(xdut.gate)
  let load_up = i(vload)
  set gate_up_value = "$&gate_up"
  set load_up_value = "$&load_up"

  alterparam iload = $&il
  reset
  op
  let iload_ma = i(vload)*1e3
  print iload_ma
  let r_drive_ohm = 8*(v(xdut.gate) - $gate_up_value)/($load_up_value - i(vload))
  print r_drive_ohm

  alter vfb acmag=1
  ac dec 40 10 1g
  set vinj = $curplot
  alter vfb acmag=0
  alter ifb acmag=1
  ac dec 40 10 1g
  set iinj = $curplot
  alter ifb acmag=0
  alter vcc acmag=1
  ac dec 40 10 1g
  set vinj2 = $curplot
  alter vcc acmag=0
  alter icc acmag=1
  ac dec 40 10 1g
  alter icc acmag=0

  * tian: t = (tv ti - 1)/(tv + ti + 2)
  let tv = -{$vinj}.v(fb_div)/{$vinj}.v(fb_ota)
  let ti = (1 + {$iinj}.i(vfb))/(-{$iinj}.i(vfb))
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tv2 = -{$vinj2}.v(cc_cap)/{$vinj2}.v(cc_ota)
  let ti2 = (1 + i(vcc))/(-i(vcc))
  let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)

  let mag = db(t)
  let phase = 180/pi*cph(t)
  let mag2 = db(t2)
  let phase2 = 180/pi*cph(t2)
  meas ac dc_gain find mag at=10
  meas ac ugf_hz when mag=0 fall=last
  meas ac phase_ugf find phase when mag=0 fall=last
  meas ac ugf2_hz when mag2=0 fall=last
  meas ac phase2_ugf find phase2 when mag2=0 fall=last
  let ugf = ugf_hz/1e6
  let phase_margin = 180 + phase_ugf
  let inner_ugf = ugf2_hz/1e6

  * the cc loop starts at +90 degrees, so its margin is the angle to -1
  let phase2_wrapped = phase2_ugf - 360*floor((phase2_ugf + 180)/360)
  let inner_phase_margin = 180 - abs(phase2_wrapped)
  print ugf phase_margin inner_ugf inner_phase_margin
  print dc_gain
  destroy all
  let step = step + 1
end
.endc
.end

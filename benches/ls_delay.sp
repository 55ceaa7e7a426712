bindr level shifter alone, delay from IN to OUT of each of the three shifters into its load in the top
.include $ROOT/benches/bench_parts.inc

xsupply vin vcore vref 0 bindr_tb_supplies

* enables rise at 20 ns and fall at 120 ns, through the kit buffers
va a 0 pwl(0 0 20n 0 20.1n {vcore} 120n {vcore} 120.1n 0)
xen vcore 0 a a a en_bias en_ota release bindr_tb_enables

* rst low, as from the supply monitor with both rails present
xlsb vcore vin 0 en_bias 0 bias_on bias_onb bindr_ls
xlso vcore vin 0 en_ota 0 ota_on ota_onb bindr_ls
xlsr vcore vin 0 release 0 rel relb bindr_ls

* bias_on: the bias cell's enable inverter and switch, the monitor's foot switch,
* enable inverter and bias switch
xbinvp bias_enb bias_on vin vin sg13_hv_pmos w=1u l=0.4u
xbinvn bias_enb bias_on 0 0 sg13_hv_nmos w=1u l=0.45u
xboffp vin bias_on vin vin sg13_hv_pmos w=1u l=0.4u
xmfoot 0 bias_on 0 0 sg13_hv_nmos w=4u l=0.45u
xmenp mon_enb bias_on vin vin sg13_hv_pmos w=1u l=0.45u
xmenn mon_enb bias_on 0 0 sg13_hv_nmos w=1u l=0.45u
xmoffb vin bias_on vin vin sg13_hv_pmos w=1u l=0.45u

* ota_on: the ota's enable inverter and its four off switches
xoenp ota_enb ota_on vin vin sg13_hv_pmos w=1u l=0.45u
xoenn ota_enb ota_on 0 0 sg13_hv_nmos w=1u l=0.45u
xoff1 vin ota_on vin vin sg13_hv_pmos w=2u l=0.45u
xoff2 vin ota_on vin vin sg13_hv_pmos w=2u l=0.45u
xoff8 vin ota_on vin vin sg13_hv_pmos w=2u l=0.45u
xoff9 vin ota_on vin vin sg13_hv_pmos w=2u l=0.45u

* rel: the driver's release switch and gate clamp, the ota's release inverter with
* the two switches it drives, and the reference switch
xmrel 0 rel 0 0 sg13_hv_nmos w=160u l=0.45u ng=16
xmclp vin rel vin vin sg13_hv_pmos w=10u l=0.45u ng=1
xmrlp ota_relb rel vin vin sg13_hv_pmos w=1u l=0.45u
xmrln ota_relb rel 0 0 sg13_hv_nmos w=1u l=0.45u
xmss 0 ota_relb 0 0 sg13_hv_nmos w=2u l=0.45u
xmxcl 0 ota_relb 0 0 sg13_hv_nmos w=2u l=0.45u
xmsw vref rel vref 0 sg13_hv_nmos w=4u l=0.45u

* wiring, estimate: a route of about 400 um across the core (50 ff) and the drawn
* blocks' own port wiring (bias 10.5 ff, monitor as the bias, ota 17.2 ff on en and
* 10.3 ff on rel, driver 25.9 ff on rel)
xwbias bias_on 0 cparasitic c=71f
xwota ota_on 0 cparasitic c=68f
xwrel rel 0 cparasitic c=87f

.control
set num_threads=1
save vin vcore en_bias en_ota release bias_on ota_on rel
tran 10p 220n

* from IN at half vcore to OUT within 10 % of vin of its final level, on both edges
let in_half = v(vcore)[0] / 2
let out_high = 0.9 * v(vin)[0]
let out_low = 0.1 * v(vin)[0]

* a failed meas keeps its old value, so each result starts at one it cannot take
let bias_rise = -1
let bias_fall = -1
let ota_rise = -1
let ota_fall = -1
let rel_rise = -1
let rel_fall = -1
meas tran bias_rise trig v(en_bias) val=$&in_half rise=1 targ v(bias_on) val=$&out_high rise=1
meas tran bias_fall trig v(en_bias) val=$&in_half fall=1 targ v(bias_on) val=$&out_low fall=1
meas tran ota_rise trig v(en_ota) val=$&in_half rise=1 targ v(ota_on) val=$&out_high rise=1
meas tran ota_fall trig v(en_ota) val=$&in_half fall=1 targ v(ota_on) val=$&out_low fall=1
meas tran rel_rise trig v(release) val=$&in_half rise=1 targ v(rel) val=$&out_high rise=1
meas tran rel_fall trig v(release) val=$&in_half fall=1 targ v(rel) val=$&out_low fall=1
let delays = vector(6)
let delays[0] = bias_rise
let delays[1] = bias_fall
let delays[2] = ota_rise
let delays[3] = ota_fall
let delays[4] = rel_rise
let delays[5] = rel_fall
if vecmin(delays) le 0
  echo "ls_delay: measurement failed, no figures"
else
  let rel_rise_ns = rel_rise * 1e9
  let rel_fall_ns = rel_fall * 1e9
  let delay_ns = vecmax(delays) * 1e9
  echo "rel_rise_ns = $&rel_rise_ns"
  echo "rel_fall_ns = $&rel_fall_ns"
  echo "delay_ns = $&delay_ns"
end
.endc
.end

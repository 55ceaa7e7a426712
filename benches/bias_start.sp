bias block start-up from EN and from a slow VIN ramp
.include $ROOT/cells/bindr_bias.sp

.param ten=2u tramp=10u tslope=100u

* enable step with vin already up
vsupply vin 0 {vdd}
vpin vin vin_bias 0
ven en_source 0 pwl(0 0 {ten} 0 {ten+1n} {vdd})
ren en_source en 1k
xstep vin_bias 0 en ota drv sink bindr_bias
vota ota_pin ota 0
xota ota_pin ota_pin vin vin sg13_hv_pmos w=10u l=1u ng=2
vdrv drv_pin drv 0
xdrv drv_pin drv_pin vin vin sg13_hv_pmos w=118u l=0.45u ng=12
vsink sink 0 1.2

* slow vin ramp with en held high
vramp vin_ramp 0 pwl(0 0 {tramp} 0 {tramp+tslope} {vdd})
vpin_ramp vin_ramp vin_ramp_bias 0
ren_ramp vin_ramp en_ramp 1k
xramp vin_ramp_bias 0 en_ramp ota_ramp drv_ramp sink_ramp bindr_bias
xota_ramp ota_ramp ota_ramp vin_ramp vin_ramp sg13_hv_pmos w=10u l=1u ng=2
xdrv_ramp drv_ramp drv_ramp vin_ramp vin_ramp sg13_hv_pmos w=118u l=0.45u ng=12
vsink_ramp sink_ramp 0 1.2

.option method=gear reltol=1e-4

.control
set num_threads=1
save vin_ramp vpin#branch vpin_ramp#branch vota#branch vdrv#branch vsink#branch
tran 1n 120u 0 2n

* the two core branches are the only large draw on the cell's vin pin, so half of it is
* taken as the core current (it includes half the start-up pull-up, about 2 %)
let core = i(vpin) / 2
let core_ramp = i(vpin_ramp) / 2
let ten = 2u

* settling after the enable step
meas tran core_final avg core from=9u to=10u
let outside = (abs(core - core_final) gt 0.1 * core_final) | (time lt ten)
meas tran settled when outside=0.5 fall=last
let start_step = (settled - ten) * 1e6

* settling after the vin ramp
meas tran ramp_final avg core_ramp from=119u to=120u
let vin_trip = 0.95 * @vsupply[dc]
meas tran vin_high when v(vin_ramp)=vin_trip rise=1
let outside_ramp = (abs(core_ramp - ramp_final) gt 0.1 * ramp_final) | (time lt vin_high)
meas tran settled_ramp when outside_ramp=0.5 fall=last
let start_ramp = (settled_ramp - vin_high) * 1e6
let start_ramp = start_ramp * (start_ramp gt 0)

* currents
meas tran supply_off avg i(vpin) from=1u to=2u
meas tran sink_off avg i(vsink) from=1u to=2u
meas tran supply_on avg i(vpin) from=9u to=10u
meas tran ota_final avg i(vota) from=9u to=10u
meas tran drv_final avg i(vdrv) from=9u to=10u
meas tran sink_final avg i(vsink) from=9u to=10u
let bias_ua = core_final * 1e6
let supply_ua = supply_on * 1e6
let off_na = supply_off * 1e9
let ota_ua = ota_final * 1e6
let drv_ua = drv_final * 1e6
let sink_ua = -sink_final * 1e6
let sink_off_na = -sink_off * 1e9

echo "start_time = $&start_step"
echo "start_time = $&start_ramp"
echo "bias_current_ua = $&bias_ua"
echo "bias_supply_ua = $&supply_ua"
echo "bias_off_na = $&off_na"
echo "ib_ota_ua = $&ota_ua"
echo "ib_drv_ua = $&drv_ua"
echo "ib_sink_ua = $&sink_ua"
echo "ib_sink_off_na = $&sink_off_na"
.endc
.end

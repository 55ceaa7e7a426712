bindr bias alone, output currents into the loads of the top
vin vin 0 {vdd}

* enable held high through its source resistance
ren vin en 1k

xdut vin 0 en ib_ota ib_drv ib_sink ib_mon bindr_bias

* loads: the ota's bias diode, the driver's mirror diode, vout and the comparator's
* bias diode, each fed from vin through a zero-volt source that reads its current
vota vin ota 0
xmota ib_ota ib_ota ota ota sg13_hv_pmos w=20u l=1u ng=2
vdrv vin drv 0
xmdrv ib_drv ib_drv drv drv sg13_hv_pmos w=300u l=0.45u ng=30 rfmode=1
vsink ib_sink 0 1.2
vmon vin mon 0
xmmon ib_mon ib_mon mon mon sg13_hv_pmos w=4u l=2u

.control
set num_threads=1
save vin ib_ota ib_drv vota#branch vdrv#branch vsink#branch vmon#branch
op

* a failed op leaves no vectors, and a bias left in its zero state carries nanoamps,
* so the figures need the core running
let core = -1
let core = i(vota)
if core lt 0.5e-6
  echo "bias_current: operating point failed or the core is off, no figures"
else
  let ib_ota_ua = core * 1e6
  let ib_drv_ua = i(vdrv) * 1e6
  let ib_sink_ua = -i(vsink) * 1e6
  let ib_mon_ua = i(vmon) * 1e6
  let ota_diode_v = v(vin) - v(ib_ota)
  echo "ib_ota_ua = $&ib_ota_ua"
  echo "ib_drv_ua = $&ib_drv_ua"
  echo "ib_sink_ua = $&ib_sink_ua"
  echo "ib_mon_ua = $&ib_mon_ua"
  echo "ota_diode_v = $&ota_diode_v"
end
.endc
.end

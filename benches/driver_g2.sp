bindr driver alone, transconductance G2 into the pass device at 5 ma
vin vin 0 {vdd}

* input from the ota side through the zero resistor, release asserted
vx source 0 0.5
rx source in 4k
rrel vin rel 1k

xdut vin 0 in gate sense rel bindr_driver

* the pass device as the gate load, drain held at the output level
xp1 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp2 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp3 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp4 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp5 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp6 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp7 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp8 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp9 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp10 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp11 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xp12 pout gate vin vin sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
vload pout 0 1.2

* sense current into the adaptive bias, stood in for by a resistor
rsense sense 0 10k

.control
set num_threads=1
save vin in gate vload#branch
dc vx 0.2 1.2 1m

* the sweep must pass 5 ma, else there is no operating point to judge
let iout = vload#branch
let imax = iout[length(iout) - 1]
if imax lt 5m
  echo "driver_g2: the pass current stays under 5 ma, no figures"
else
  let g2_vec = deriv(iout) / deriv(v(in))
  meas dc vin_at when iout=5m rise=1
  meas dc g2_at find g2_vec when iout=5m rise=1
  meas dc vgate_at find v(gate) when iout=5m rise=1
  let in_v = vin_at
  let g2_ms = g2_at * 1e3
  let gate_vsg_mv = (v(vin)[0] - vgate_at) * 1e3
  echo "in_v = $&in_v"
  echo "gate_vsg_mv = $&gate_vsg_mv"
  echo "g2_ms = $&g2_ms"
end
.endc
.end

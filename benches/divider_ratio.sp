bindr divider alone, ratio error referred to vout
vout vout 0 1.2

xdut vout fb 0 bindr_divider

* fb drives the gate of the ota's input device, whose tail sits about a vsg above it
vtail tail 0 1.3
xmfb 0 fb tail tail sg13_hv_pmos w=140u l=1u ng=14

.control
set num_threads=1
save vout fb
op

* vout at which the loop would hold fb at the 0.5 v reference, against 1.200 v
let ratio = -1
let ratio = v(fb) / v(vout)
if (ratio lt 0.3) | (ratio gt 0.5)
  echo "divider_ratio: operating point failed or the tap is off, no figures"
else
  let ratio_ppm = (ratio * 12 / 5 - 1) * 1e6
  let vout_error_mv = (0.5 / ratio - 1.2) * 1e3
  echo "ratio_ppm = $&ratio_ppm"
  echo "vout_error_mv = $&vout_error_mv"
end
.endc
.end

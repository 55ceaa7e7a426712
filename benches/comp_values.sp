bindr compensation alone, Cc, C_x and the zero of R_z and C_x
xdut cc vout x 0 bindr_comp

* cc at ac ground through a zero-volt source that reads the current through Cc;
* vout and x at their levels in the top, each driven in turn
vcc cc 0 dc 0.45
vvout vout 0 dc 1.2 ac 1
vx x 0 dc 0.7 ac 0

.control
set num_threads=1
save vout x cc vcc#branch vx#branch
ac dec 50 10k 1g
let freq = real(frequency)
let cc_f = imag(i(vcc)) / (2 * pi * freq)

alter vvout acmag=0
alter vx acmag=1
ac dec 50 10k 1g
let zx = -1 / i(vx)
let phase_x = 180 / pi * cph(zx)
let cx_f = -1 / (2 * pi * real(frequency) * imag(zx))

* a failed meas keeps its old value, so each result starts at one it cannot take
let cc_at = -1
let cx_at = -1
let zero_at = -1
meas ac cc_at find ac1.cc_f at=100k
meas ac cx_at find cx_f at=100k
meas ac zero_at when phase_x=-45 cross=1
if (cc_at le 0) | (cx_at le 0) | (zero_at le 0)
  echo "comp_values: measurement failed, no figures"
else
  let cc_pf = cc_at * 1e12
  let cx_pf = cx_at * 1e12
  let fz_mhz = zero_at * 1e-6
  echo "cc_pf = $&cc_pf"
  echo "cx_pf = $&cx_pf"
  echo "fz_mhz = $&fz_mhz"
end
.endc
.end

bindr ota alone, open-loop dc gain on its own load at 5 ma
vin vin 0 {vdd}

* reference behind its source resistance, enable and release asserted
vref refsource 0 0.5
rref refsource ref 10k
ren vin en 1k
rrel vin rel 1k

* bias sink as the bias block's, sense current of the driver at 5 ma (5 ma / 240)
ib ib 0 4u
isense vin iadapt 20.8u

xdut vin 0 ref fb out cc ib iadapt en rel bindr_ota

* own load: zero resistor and C_x, the driver's input device, Cc to an ac ground
xrz out xz 0 rppd w=1e-6 l=15.4e-6
xcx xz 0 cap_cmim w=36.5e-6 l=36.5e-6
xmload 0 out 0 0 sg13_hv_nmos w=480u l=0.45u ng=48
xcc cc 0 cap_cmim w=31.6e-6 l=31.6e-6

* loop closed at dc through a large inductor, so OUT rests near 0.8 v; ac drives FB alone
vshift out fbdc 0.3
lfb fbdc fb 1e9
cfb fb drive 1
vac drive 0 dc 0 ac 1

.control
set num_threads=1
save out fb ref
op
let out_op = v(out)
ac dec 10 1 100
let gain = db(v(out) / v(fb))
let gain_db = gain[0]
let out_v = op1.out_op
echo "out_v = $&out_v"
echo "gain_db = $&gain_db"
.endc
.end

bindr sequencer, rtl co-simulated through verilator around the regulator model
.include $ROOT/benches/bench_parts.inc

.param vcore=1.2
vcore vcore 0 {vcore}
xref vref 0 bindr_tb_reference

* clock, and en and por_n as from their drivers
* por_n low from power-up to 0.42 us, en up at 1.03 us, down at 7.03 us
* en up at 8.03 us and down at 10.03 us, before pg, and up again at 10.53 us
* por_n low from 26.53 to 27.03 us, after pg, and from 29.53 to 29.83 us, before pg
vclk clk_src 0 pulse(0 {vcore} 0 1n 1n 49n 100n)
rclk clk_src clk 1k
ven en_src 0 pwl(0 0 1.03u 0 1.031u {vcore} 7.03u {vcore} 7.031u 0 8.03u 0 8.031u {vcore}
+ 10.03u {vcore} 10.031u 0 10.53u 0 10.531u {vcore})
ren en_src en 1k
vpor por_src 0 pwl(0 0 0.42u 0 0.421u {vcore} 26.53u {vcore} 26.531u 0 27.03u 0 27.031u {vcore}
+ 29.53u {vcore} 29.531u 0 29.83u 0 29.831u {vcore})
rpor por_src por_n 1k
cpins clk 0 2f
cpinen en 0 2f
cpinpor por_n 0 2f

* vin absent until after en_bias, then present from 2.43 us
* dips to 1.2 v after pg (vin_ok low from 16.22 to 18.08 us), and to 1.35 v, just
* below the falling trip, between release and pg (vin_ok low from 20.82 to 21.58 us)
* vin falls at 0.3 v/us, since the model's vout leaves 2 % before vin_ok falls when
* vin falls at 0.9 v/us
vin vin 0 pwl(0 0 2u 0 2.5u 1.65 15.4u 1.65 16.9u 1.2 17.4u 1.2 18.9u 1.65
+ 20u 1.65 21u 1.35 21.4u 1.35 22.4u 1.65)

* sequencer rtl
apins [%v(vin_ok) %v(por_n) %v(en) %v(clk)] [vin_ok_d por_n_d en_d clk_d] seq_pin
.model seq_pin adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=50p fall_delay=50p
acosim [vin_ok_d por_n_d en_d clk_d] [pg_d release_d en_ota_d en_bias_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/bindr_seq_cosim.so" delay=200p
aflops [pg_d release_d en_ota_d en_bias_d] [%v(pg) %v(release) %v(en_ota) %v(en_bias)] seq_flop
.model seq_flop dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=100p t_fall=100p

* regulator model, 1 ma load; vin_ok comes from it, and its own power-on reset
* is left open, since por_n comes from the source above to place the clears
nreg vin 0 vout vref vcore en_bias en_ota release reg_por_n vin_ok bindr_va
.model bindr_va bindr_model
rload vout 0 1.2k

.control
pre_osdi $ROOT/build/bindr_model.osdi
set num_threads=1
tran 1n 35u 0 1n
set wr_singlescale
set wr_vecnames
wrdata sequencer.dat v(clk) v(en) v(por_n) v(vin) v(vin_ok) v(en_bias) v(en_ota) v(release) v(pg) v(vout)
.endc
.end

* wake-up sequencer co-simulated through verilator, from make cosim

* the library keeps its state in statics, so a deck can hold only one
* instance of this subcircuit (a second one crashes ngspice)
.subckt bindr_seq_tb CLK EN POR_N VIN_OK VCORE VSS EN_BIAS EN_OTA RELEASE PG

* pins to logic at half the core rail as it is, so a sag reads a pin at vcore as high,
* down to half the nominal rail;
* each pin is scaled to the nominal rail before the bridge
bvin_ok vin_ok_s VSS v = v(VIN_OK, VSS) * {vcore} / max(v(VCORE, VSS), {vcore} / 2)
bpor_n por_n_s VSS v = v(POR_N, VSS) * {vcore} / max(v(VCORE, VSS), {vcore} / 2)
ben en_s VSS v = v(EN, VSS) * {vcore} / max(v(VCORE, VSS), {vcore} / 2)
bclk clk_s VSS v = v(CLK, VSS) * {vcore} / max(v(VCORE, VSS), {vcore} / 2)
apins [%vd(vin_ok_s VSS) %vd(por_n_s VSS) %vd(en_s VSS) %vd(clk_s VSS)] [vin_ok_d por_n_d en_d clk_d] seq_pin
.model seq_pin adc_bridge in_low={vcore/2} in_high={vcore/2} rise_delay=50p fall_delay=50p

* rtl, delay of a flop's clock to output
acosim [vin_ok_d por_n_d en_d clk_d] [pg_d release_d en_ota_d en_bias_d] seq_rtl
.model seq_rtl d_cosim simulation="$ROOT/build/bindr_seq_cosim.so" delay=200p

* logic to the core rail
aflops [pg_d release_d en_ota_d en_bias_d] [%vd(pg_q VSS) %vd(release_q VSS) %vd(en_ota_q VSS) %vd(en_bias_q VSS)] seq_flop
.model seq_flop dac_bridge out_low=0 out_high={vcore} out_undef={vcore/2} t_rise=100p t_fall=100p

* output buffers
xbuf_pg PG pg_q VCORE VSS sg13g2_buf_1
xbuf_release RELEASE release_q VCORE VSS sg13g2_buf_1
xbuf_en_ota EN_OTA en_ota_q VCORE VSS sg13g2_buf_1
xbuf_en_bias EN_BIAS en_bias_q VCORE VSS sg13g2_buf_1

.ends

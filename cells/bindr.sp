.subckt bindr VIN VSS VOUT VREF VCORE EN_BIAS EN_OTA RELEASE POR_N VIN_OK
xcore VIN VSS VOUT VREF VCORE EN_BIAS EN_OTA RELEASE POR_N VIN_OK fb fb cc cc bindr_core
.ends bindr

* FB_DIV/FB_OTA and CC_CAP/CC_OTA are joined in bindr; the loop bench opens them
.subckt bindr_core VIN VSS VOUT VREF VCORE EN_BIAS EN_OTA RELEASE POR_N VIN_OK FB_DIV FB_OTA CC_CAP CC_OTA
* supply monitor of both rails
xmon VIN VCORE VSS VREF ib_mon bias_on POR_N VIN_OK rst bindr_monitor

* enables onto VIN
xlsb VCORE VIN VSS EN_BIAS rst bias_on bias_onb bindr_ls
xlso VCORE VIN VSS EN_OTA rst ota_on ota_onb bindr_ls
xlsr VCORE VIN VSS RELEASE rst rel relb bindr_ls

* regulator
xbias VIN VSS bias_on ib_ota gate VOUT ib_mon bindr_bias
xota VIN VSS VREF FB_OTA x CC_OTA ib_ota iadapt ota_on rel bindr_ota
xdrv VIN VSS x gate iadapt rel bindr_driver
xpass VIN gate VOUT bindr_pass
xdiv VOUT FB_DIV VSS bindr_divider

* compensation
xcomp CC_CAP VOUT x VSS bindr_comp

* output capacitor, 13 x 7.7 pf
xcl1 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl2 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl3 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl4 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl5 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl6 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl7 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl8 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl9 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl10 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl11 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl12 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
xcl13 VOUT VSS cap_cmim w=71.6e-6 l=71.6e-6
.ends bindr_core

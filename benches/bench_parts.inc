* 0.5 v reference behind its source resistance and its output capacitance.
* without the capacitance the pin was a node of a few femtofarads behind 10 kohm,
* where the soft-start switch's edges stopped runs with timestep too small
.subckt bindr_tb_reference VREF VSS
vref source VSS 0.5
rref source VREF 10k
cref VREF VSS 2p
.ends bindr_tb_reference

* supplies at the corner's levels, and the reference
.subckt bindr_tb_supplies VIN VCORE VREF VSS vin_ac=0
vin VIN VSS dc {vdd} ac {vin_ac}
vcore VCORE VSS {vcore}
xref VREF VSS bindr_tb_reference
.ends bindr_tb_supplies

* enables from the core rail through the kit buffer
.subckt bindr_tb_enables VCORE VSS A_BIAS A_OTA A_REL EN_BIAS EN_OTA RELEASE
xbuf_bias EN_BIAS A_BIAS VCORE VSS sg13g2_buf_1
xbuf_ota EN_OTA A_OTA VCORE VSS sg13g2_buf_1
xbuf_rel RELEASE A_REL VCORE VSS sg13g2_buf_1
.ends bindr_tb_enables

* load sink, a 1:1 hv nmos mirror fed with the set current at SET. at 1.2 v it gives
* 0.3 to 0.5 % less than a 5 ma set current and 6 to 7 % more than 0.1 ma, so the
* benches set 5.05 ma for their 5 ma load
.subckt bindr_tb_sink OUT SET VSS
xmset SET SET VSS VSS sg13_hv_nmos w=200u l=1u ng=20
xmout OUT SET VSS VSS sg13_hv_nmos w=200u l=1u ng=20
.ends bindr_tb_sink

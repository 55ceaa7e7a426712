.subckt bindr_driver VIN VSS IN GATE SENSE REL
* common source into the mirror diode
xmdrv GATE IN deg VSS sg13_hv_nmos w=60u l=0.45u ng=6
xrdeg deg src VSS rppd w=4e-6 l=3.8e-6  ; 250 ohm narrows the spread of G2 from 0 to 5 ma
xmrel src REL VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4  ; opens the source while REL is low, 30 ohm on
xmdio GATE GATE VIN VIN sg13_hv_pmos w=160u l=0.45u ng=16 rfmode=1  ; 16 pass fingers, N = 240/16 = 15

* load sense for the adaptive OTA bias
xmsen SENSE GATE VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1 rfmode=1  ; one pass finger, K = 240

* gate clamp while REL is low
xmclp GATE REL VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends bindr_driver

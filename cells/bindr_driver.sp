.subckt bindr_driver VIN VSS IN GATE SENSE REL
* common source into the mirror diode
xmdrv GATE IN deg VSS sg13_hv_nmos w=480u l=0.45u ng=48  ; wide, so vgs stays near threshold and x low at 5 ma
xrdeg deg src VSS rppd w=8e-6 l=6e-6  ; 195 ohm holds G2 near 25 ms at 5 ma
xmrel src REL VSS VSS sg13_hv_nmos w=160u l=0.45u ng=16  ; opens the source while REL is low, 8 ohm on
xmdio GATE GATE VIN VIN sg13_hv_pmos w=300u l=0.45u ng=30 rfmode=1  ; 30 pass fingers, N = 240/30 = 8
xmsen SENSE GATE VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1 rfmode=1  ; one pass finger, K = 240
xmclp GATE REL VIN VIN sg13_hv_pmos w=10u l=0.45u ng=1
.ends bindr_driver

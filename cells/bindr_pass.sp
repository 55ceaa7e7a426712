.subckt bindr_pass VIN GATE VOUT
xm1 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1  ; 12 rfpmosHV cells of 20 x 10 um fingers, 2.4 mm keeps the gate above 0.55 v at 5 ma, ss -40 c
xm2 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm3 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm4 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm5 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm6 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm7 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm8 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm9 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm10 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm11 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xm12 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
.ends bindr_pass

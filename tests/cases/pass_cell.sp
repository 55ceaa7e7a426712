* written by hand for tests/test_gate.py: one pass cell geometry in three spellings
.subckt bindr_pass VIN GATE VOUT
xm1 VOUT GATE VIN VIN sg13_hv_pmos w=120u l=0.5u ng=12 rfmode=1  ; inline comment
xm2 VOUT GATE VIN VIN sg13_hv_pmos
+ w = 1.2e-4 l=500n ng=12 rfmode=1
XM3 VOUT GATE VIN VIN SG13_HV_PMOS W=120U L=0.5U NG=12 RFMODE=1
.ends bindr_pass

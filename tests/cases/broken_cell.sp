* written by hand for tests/test_gate.py: a pass cell that ngspice must refuse (unknown subcircuit)
.subckt bindr_pass VIN GATE VOUT
xm1 VOUT GATE VIN VIN sg13_hv_pmos w=200u l=0.45u ng=20 rfmode=1
xbad VOUT GATE no_such_cell
.ends bindr_pass

* written by hand for tests/test_gate.py: a pass cell stand-in with a known gate, 3.3 ohm into 4.7 pF,
* and a 10 mS transconductance from VIN to VOUT so that the bias servo can set its current
.subckt bindr_pass VIN GATE VOUT
rgate GATE inner 3.3
cgate inner VIN 4.7p
gpass VIN VOUT VIN inner 10m
.ends bindr_pass

.subckt bindr_divider VOUT FB VSS
* 7 over 5 units of 9.8 kohm, 10 ua at 1.2 v
xru1 VOUT t1 VSS rppd w=1.5e-6 l=56.9e-6  ; 1.5 um wide, since 1 um units gave 4.0 mv at vout at 3 sigma against the 3.6 mv budget
xru2 t1 t2 VSS rppd w=1.5e-6 l=56.9e-6
xru3 t2 t3 VSS rppd w=1.5e-6 l=56.9e-6
xru4 t3 t4 VSS rppd w=1.5e-6 l=56.9e-6
xru5 t4 t5 VSS rppd w=1.5e-6 l=56.9e-6
xru6 t5 t6 VSS rppd w=1.5e-6 l=56.9e-6
xru7 t6 FB VSS rppd w=1.5e-6 l=56.9e-6
xrl1 FB b1 VSS rppd w=1.5e-6 l=56.9e-6
xrl2 b1 b2 VSS rppd w=1.5e-6 l=56.9e-6
xrl3 b2 b3 VSS rppd w=1.5e-6 l=56.9e-6
xrl4 b3 b4 VSS rppd w=1.5e-6 l=56.9e-6
xrl5 b4 VSS VSS rppd w=1.5e-6 l=56.9e-6

* end dummies
xrd1 VSS VSS VSS rppd w=1.5e-6 l=56.9e-6
xrd2 VSS VSS VSS rppd w=1.5e-6 l=56.9e-6
.ends bindr_divider

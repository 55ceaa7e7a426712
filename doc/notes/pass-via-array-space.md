# Via3 array space on the tie bars

The first drawing placed every via array at the plain via space of 0.22 µm. The Metal3 tie bars on the column boundaries are 1.96 µm wide, so their Via3 arrays under the Metal4 bands had four columns and about twenty rows, and the kit's DRC reported 999 V3.b1 violations there. Vn.b1 asks for 0.29 µm between the vias of an array larger than three by three.

Fix: every via array in the drawing script uses the 0.29 µm space, whatever its size. The 1 µm bars still take two vias a crossing.

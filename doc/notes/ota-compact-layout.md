# Compact OTA: first DRC and LVS runs

The first drawing of the compact OTA (doc/layout.md, "OTA layout") failed DRC in three rules and LVS on two nets. `signoff run signoff/ota.toml --only drc,lvs` took about 15 s a run, so each fix was checked by itself.

TGO.b and TGO.e, 13 markers along the top of the upper adaptive row. The PCells' own ThickGateOx ends 0.52 µm past their diffusion, which left 0.08 µm to the substrate tie above the row and 0.3 µm to the ThickGateOx rectangle drawn for the PMOS rows. One ThickGateOx rectangle now covers the whole cell from the lowest sink row up, ties between the rows included.

NBL.c, one marker between the two ntap1 strips under the lower PMOS row. ntap1 draws nBuLay, and the tie of the pair's well (tail) ended 2.8 µm from the VIN tie, under the 3.2 µm that NBL.c asks between nBuLay of different nets. The tail tie now ends 2.5 µm inside the pair's well and the VIN tie starts 0.5 µm inside its own, 5.4 µm apart.

LVS found the substrate (21 NMOS bodies) and the upper part of the VIN well (20 PMOS bodies) on nets of their own. The Metal3 lines at the cell's edges joined the ties to each other but had no Via3 onto the VSS and VIN tracks. Each line now has a Via3 on every VSS or VIN track that it crosses.

# Thick oxide between abutted pass instances

The first drawing of bindr_pass placed the twelve rfpmosHV instances at the PCell's own pitch, so that their n-wells abut. The kit's DRC then reported 17 TGO.e violations on the column and row boundaries. Each instance draws its ThickGateOx 0.35 µm inside its n-well, so the oxide of two neighbours lies 0.70 µm apart, and TGO.e asks for 0.86 µm or a merge.

Fix: the drawing script adds one ThickGateOx rectangle over the whole grid, from the first instance's oxide edge to the last one's.

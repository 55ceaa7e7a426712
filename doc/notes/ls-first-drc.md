# Level shifter: first DRC run

The first drawing of bindr_ls passed LVS and failed DRC with two V3.a markers, on the SET track and on the OUT track. In both places a stub rising from the NMOS row and a stub falling from the PMOS row belonged to the same net and overlapped by part of their width. The channel helper allowed the overlap, since the two stubs merge into one net, but each stub placed its own Via3 on the track, 0.11 µm (SET) and 0.09 µm (OUT) apart, and the two cuts merged into one that is no square.

The channel helper now places a Via3 only for the first of two overlapping stubs of one net. The other drawn blocks have no such pair, and their GDS is unchanged on every layer.

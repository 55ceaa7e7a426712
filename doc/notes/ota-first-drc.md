# First DRC of the OTA

The first drawing of bindr_ota gave 190 violations in six rules, all in the PMOS row and the well ties.

Devices of one finger 1 or 2 µm high got source and drain bars over the lower and upper halves of the finger, each 0.6 µm shorter than the half, so the bars came out inverted and overlapped (M2.a, M2.b, V1.a, V1.b). Such devices now land their stubs on their widened Metal1 strips, each covered by a Metal2 strip with its own Via1 column, and only the gate keeps a bar.

The Metal2 gate bar lay 0.19 µm from the ends of those Metal2 strips, under the 0.21 µm of M2.b. The Metal2 bar now starts 0.24 µm from the fingers, while the Metal1 gate bar keeps its 0.19 µm.

The n-well enclosed the ntap1 strips by 0.5 to 0.6 µm, under the 0.62 µm of NW.e1, and the Via1 row on the strips ran past their Metal1 (V1.c1). The well now extends 0.7 µm beyond the tie, and the vias stop 0.3 µm inside the tie's Metal1.

The device of one long finger (xmnc, 0.7 by 4 µm) also overlapped its right-hand neighbour, because its slot was sized from the source strip alone. Its slot now ends past its gate stub.

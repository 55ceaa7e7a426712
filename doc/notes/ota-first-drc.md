# First DRC runs of the OTA

The first drawing of bindr_ota gave 189 violations in six rules, all in the PMOS row and the well ties.

Devices of one finger 1 or 2 µm high got source and drain bars over the lower and upper halves of the finger, each 0.6 µm shorter than the half, so the bars came out inverted and overlapped (M2.a, M2.b, V1.a, V1.b). Such devices now land their stubs on their widened Metal1 strips, each covered by a Metal2 strip with its own Via1 column, and only the gate keeps a bar.

The gate stub of a wider device sat left of the first poly finger, past the end of its Metal2 gate bar (V2.c1). Every bar is now extended to cover its stub on both sides.

The n-well enclosed the ntap1 strips by 0.5 to 0.6 µm, under the 0.62 µm of NW.e1. The well now extends 0.7 µm beyond the tie.

The second run gave 88 violations. The two devices of one long finger (xmnc, 0.7 by 4 µm, and xmpac, 1 by 8 µm) overlapped their right-hand neighbours, because their slots were sized from the source strip alone (Gat.f, Cnt.j, CntB rules). Their slots now end past their gate stubs. The Metal2 gate bar lay 0.19 µm from the ends of the Metal2 strips, under the 0.21 µm of M2.b, so the Metal2 bar now starts 0.24 µm from the fingers while the Metal1 gate bar keeps its 0.19 µm. The Via1 row on the ntap1 strips ran past their Metal1 (V1.c1) and now stops 0.3 µm inside it.

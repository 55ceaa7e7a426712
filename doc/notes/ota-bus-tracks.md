# OTA bus: coupling, antenna ratio and the inner loop

Every Metal4 track of the OTA's bus ran the full 634 µm of the cell. OUT (x) lay between FB and CC, with 60 fF to FB and 55 fF to CC, and FB ran 331 µm past its last landing. The kit's antenna deck reported Ant.b on EN and REL at Metal4 to TopMetal2, a cumulative ratio of 872 and 873 at Metal4 against 200, because each of these tracks reaches a single 0.45 µm² NMOS gate through the Metal3 stubs, while the PMOS gates on the same nets join only at Metal5.

Fix (commit 6f24195): each track runs from its net's first landing to 0.2 µm past its last, and port tracks start at the left edge. VSS has a second track, and the order puts VSS between FB and OUT and between OUT and CC. The new soft-start switch stands at the left end of the NMOS row, so REF and REL stay short. The antenna ratio up to TopMetal2 is now 70 on EN and 29 on REL, and `make antenna` counts no violation on any drawn block.

The first version ended the VSS and refs tracks 0.2 µm past the centre of the 2 µm Metal5 straps of the soft-start capacitor, which cut through their Via4 arrays (DRC V4.c1, two markers). The tracks now end 0.2 µm past the far edge of each strap.

Extracted capacitance (`make extracted`, Magic, capacitance only):

| Net | Before (32e581c), total | Coupling | After (6f24195), total | Coupling |
|---|---|---|---|---|
| OUT | 219.8 fF | FB 60.1 fF, CC 55.4 fF | 196.0 fF | FB 7.5 fF, CC 2.9 fF |
| CC | 252.4 fF | OUT 55.4 fF, IB 52.6 fF | 210.7 fF | OUT 2.9 fF, IB 14.5 fF |
| FB | 156.2 fF | OUT 60.1 fF, REF 52.4 fF | 82.8 fF | OUT 7.5 fF, REF 1.4 fF |

The top on the new extraction (`signoff sim signoff/bindr.toml`, no mismatch):

| Figure | Corner | Before (32e581c) | After (6f24195) |
|---|---|---|---|
| undershoot, 0.1 to 5 mA | slow | 143.1 mV | 128.7 mV |
| phase_margin, 0, 0.1, 0.5 and 5 mA | slow | 56.4 deg | 59.6 deg |
| inner_loop_margin, same loads | slow | 54.1 deg | 51.0 deg |
| wake_time, 5 mA | slow, fast | 4.20 µs | 4.20 µs |
| wake_overshoot, 5 mA | slow, fast | 0.024 mV | 0.025 mV |

## Inner loop between the bench's loads

The margin of the Cc loop fell by 2 to 7 degrees. The loop bench's deck, run by hand with loads of 0.25, 1, 1.5, 2 and 3 mA in place of its own, gave the lowest inner margin over those loads as follows:

| Corner | Before (32e581c) | After (6f24195) |
|---|---|---|
| tt | 52.7 deg (1 mA) | 48.4 deg (2 mA) |
| slow | 53.7 deg (1 mA) | 49.4 deg (1.5 mA) |
| fast | 50.7 deg (1.5 mA) | 46.4 deg (2 mA) |
| ss_bcs | 48.3 deg (1 mA) | 44.1 deg (1.5 mA) |

At ss_bcs, between 1 and 2 mA, the margin is under the 45 degrees of inner_loop_margin. The bench's own loads do not reach that case, and the crossings are not part of CI. The coupling from x to FB had acted as a Miller capacitor around xmp2 and given the Cc loop about 3 degrees: 60 fF put back between OUT and FB in the extracted netlist returned 47.5 deg at 1.5 mA at ss_bcs, while 55 fF between OUT and CC returned nothing (43.8 deg).

Single runs at ss_bcs (1.5 mA) and fast (2 mA) with one compensation part changed in the top, from 44.1 and 46.4 deg:

| Change in the top | ss_bcs inner, outer | fast inner, outer |
|---|---|---|
| none | 44.1, 66.7 deg | 46.4, 63.3 deg |
| Cc 1.5 to 1.3 pF | 48.4, 61.2 deg | 50.3, 57.6 deg |
| Rz 4 to 6 kΩ | 46.5, 67.2 deg | 48.8, 64.0 deg |
| C_x 1.5 to 1.2 pF | 37.7, 68.0 deg | 40.1, 64.8 deg |

No change was made to the compensation, and none of these was run at the other loads, on the load step or on the wake.

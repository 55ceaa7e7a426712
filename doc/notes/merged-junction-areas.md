# Junction areas of mirrored fingers

Magic writes each finger of a drawn transistor with its own drain and source, and in a row of fingers that share their diffusions every second finger is mirrored: its drain is the first finger's source. scripts/merge_fingers.py grouped such fingers correctly, but it summed ad, as, pd and ps by name, so a mirrored finger's source area went to the merged drain and its drain area to the merged source. Where a finger's two sides differ (a shared inner diffusion against an outer one), the merged netlist put junction capacitance on the wrong node. The design review found it as finding G6.

Fix: for a finger whose drain is the first finger's source, the merge swaps ad with as and pd with ps before summing. tests/test_merge_fingers.py checks the merge on tests/cases/mirrored_fingers.spice, three fingers with one mirrored and known areas, and checks that the junction area and perimeter of each net are kept across several instances.

Junction area on each net, summed over drains and sources, from `make extracted`:

| Block | Net | Magic's netlist | Merged, commit 32e581c | Merged, commit cc8d368 |
|---|---|---|---|---|
| bindr_ota | OUT (x) | 70.08 um2 | 79.08 um2 | 70.08 um2 |
| bindr_ota | CC | 97.12 um2 | 104.62 um2 | 97.12 um2 |
| bindr_ota | nb | 9.04 um2 | 12.34 um2 | 9.04 um2 |
| bindr_driver | GATE | 151.60 um2 | 156.15 um2 | 151.60 um2 |
| bindr_pass | VOUT | 456.00 um2 | 476.15 um2 | 456.00 um2 |
| bindr_pass | VIN | 493.20 um2 | 473.05 um2 | 493.20 um2 |

At cc8d368 the area and perimeter of every net of the three blocks equal Magic's to the last digit. At 32e581c 14 nets of the OTA, 5 of the driver and 2 of the pass device differed.

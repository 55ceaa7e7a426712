# Pass device layout

The pass device bindr_pass is drawn by scripts/draw_layout.py from twelve instances of the kit's rfpmosHV PCell with w=200u, l=0.45u and ng=20, the same devices as the schematic in cells/bindr_pass.sp. Each instance has 20 fingers of 10 µm. `make layout` writes build/gds/bindr_pass.gds, which is not committed, and `make picture` renders doc/bindr_pass.png from it.

![bindr_pass, VIN spine on the left, VOUT spine on the right](bindr_pass.png)

The cell measures 67.16 by 61.98 µm.

## Structure

The instances are placed in three rows of four at the PCell's own pitch of 13.54 by 20.66 µm, so their n-wells abut and form one well. Each instance keeps its gate ring, which contacts every poly finger at both ends, and its n+ guard ring, which is the well tie (TIE). The thick-oxide shapes of neighbouring instances lie 0.70 µm apart, under the 0.86 µm of TGO.e, so one ThickGateOx rectangle covers the whole grid.

The PCell draws 21 source and drain strips on Metal1 and Metal2 in each instance, alternately source and drain. Six Metal3 bars, 1 µm wide with 0.65 µm gaps, run over each column through all three rows. They alternate between source and drain, and each bar takes the strips of its own net through two Via2 at every crossing.

The guard rings are joined to the source through Metal2 pads on their vertical sides, Via1 and Via2, and Metal3 tie bars on the column boundaries (1.96 µm wide) and on the two outer edges (0.82 µm wide). The tie bars belong to VIN.

A Metal4 comb collects both nets. Six bands of 9.275 µm, 1 µm apart, alternate between VOUT and VIN from the bottom, and each band has a Via3 array on every Metal3 bar of its own net. The VIN bands end in a 4 µm spine on the left and the VOUT bands in one on the right.

The gate rings are reached through Via1 on their top and bottom sides. Metal2 lines run along every row, 0.5 µm wide at the outer edges and 3.28 µm wide between rows, where two rows share one line. Metal2 spines 1 µm wide join the lines at both ends.

Every via array keeps the 0.29 µm space that Vn.b1 asks of arrays larger than three by three, whatever its size.

## Ports

| Port | Layer | Place |
|---|---|---|
| VIN | Metal4 | left spine, 4 by 60.66 µm |
| VOUT | Metal4 | right spine, 4 by 60.66 µm |
| GATE | Metal2 | left spine, 1 µm wide (the right spine is the same net) |

Each port is a pin shape on the metal's datatype 2 with its text on datatype 25.

## Latch-up

The only n+ diffusion in the cell is the guard rings, and they lie inside the n-well. The cell has no N+ area outside a well, so LU.b holds without a substrate tie, and the cell adds nothing that a substrate tie at the level above must reach. Every point of each instance's P+ diffusion lies within 6 µm of its own guard ring, the n-well tie.

## Verification

`signoff run signoff/pass.toml` checks the cell alone, with capacitance extracted ("c").

| Check | Result |
|---|---|
| DRC, the kit's KLayout deck | no violation |
| LVS | match, with the 240 extracted fingers merged into the schematic's 12 devices |
| Extraction | 1144 fF in all: VIN to VOUT 587 fF, GATE to VIN 435 fF, GATE to VOUT 104 fF, 19 fF to the substrate |
| pass_ron row, extracted | met at every corner and both temperature ends (table below) |
| Planted fault pass_tie_open | caught by LVS |

The verdict is SIGNOFF PASS (`signoff run signoff/pass.toml` at commit 6f24195). LU.b and the wide-metal spacing are checked by `make rules`, and the antenna rules by `make antenna` (see below), both outside signoff.

The pass_ron bench (benches/pass_ron.sp) holds the gate at VSS through 10 kΩ, sets 5 mA through a kit hv NMOS mirror sink and prints (VIN − VOUT)/I. The row's limit is 8 Ω, which keeps the full-on drop at 5 mA at 40 mV or less against the 300 mV between the lowest VIN and VOUT. The row runs at −40 C and 85 C at every corner, since the resistance is highest at the slow process with the lowest supply and the highest temperature, a crossing that the locked corners do not visit.

| Corner | −40 C | 85 C |
|---|---|---|
| tt, 1.65 V | 3.74 Ω | 4.66 Ω |
| slow, 1.5 V | 5.04 Ω | 6.08 Ω |
| fast, 1.8 V | 2.87 Ω | 3.66 Ω |

These are extracted figures. With capacitance only they equal the schematic's. One run with parasitics "rc" at the slow corner and −40 C, outside CI, gave 5.32 Ω against 5.04 Ω, so the metal adds about 0.3 Ω, or 1.5 mV at 5 mA.

## Own rule script

scripts/rules.py measures two of the kit's rules on a GDS and prints the number of violations of each.

| Figure | Rule |
|---|---|
| lu_b | every part of an N+ area outside a well lies within 20 µm of a substrate tie |
| metal1_wide_space | 0.22 µm on Metal1 beside a line wider than 0.3 µm, over a parallel run above 1 µm |
| metal_wide_space | 0.24 µm on Metal2 to Metal5 beside a line wider than 0.39 µm, over a run above 1 µm |
| metal_wide10_space | 0.6 µm on Metal1 to Metal5 beside a line wider than 10 µm, over a run above 10 µm |
| topmetal2_wide_space | 5 µm on TopMetal2 beside a line wider than 5 µm, over a run above 50 µm |

For LU.b, N+ is Activ outside pSD and nSD:block, and a substrate tie is P+ Activ outside the n-well with a contact on it. Each tie is grown by a 256-sided polygon inscribed in a circle of 20 µm, which falls short by 2 nm at most and never reaches too far. Every piece of N+ left outside these areas counts once. For the spacing rules, the parts of a layer wider than the rule's width are found by an opening. Space and notch pairs closer than the rule's space, with a parallel run above its run, count where one side is the edge of such a wide part for more than the run. Each merged marker counts once. The 0.6 µm case is applied to Metal1 as well, as the kit's M1.f does.

A missing, unreadable or empty GDS, or a top cell that is not in it, ends the script with exit status 2 and no figure. With `--require-zero` it exits 1 on any violation, which is how `make rules` checks every drawn block in CI. tests/test_rules.py draws small layouts at test time from tests/cases/rule_cases.py, a clean and a violating case of each rule with the boundary values on both sides, and checks the figures and the failures.

These figures are not rows of the analog configurations. signoff drops the figures of a command bench that does not read $SIGNOFF_NETLIST, and `[decks] own` is a setting of kind block only, so such rows could never pass there.

## Antenna rules

`make antenna` runs the kit's antenna deck (rule_decks/antenna.drc of the kit's KLayout DRC, one thread) on every block in DRAWN through scripts/antenna.py, with the switches that the kit's run_drc.py passes. The script reads the deck's report from build/antenna and prints the number of violations of each rule. It exits 1 on any violation and 2 when the GDS or the kit is missing, when KLayout ends with an error, or when the report is missing, unreadable, names another top cell or lacks any of the deck's 31 rules (Ant.a to Ant.i, with Ant.b to Ant.f at every metal and via level). The target checks every block before it fails. CI runs it after `make extracted rules`.

tests/test_antenna.py runs the deck on small layouts drawn at test time: a 0.5 µm² gate on a Metal4 line of 60 µm² (ratio 120) and of 120 µm² (ratio 240, over the 200 of Ant.b), and the long line with a contacted N+ diffusion as its diode. It also checks the script on missing, truncated and incomplete reports.

| Block | Violations (`make antenna`, commit 6f24195) |
|---|---|
| bindr_pass | 0 |
| bindr_driver | 0 |
| bindr_ota | 0 (compact drawing, commit 2e1727b) |
| bindr_monitor | 0 (commit a3c27f6) |

## Planted fault

tests/faults/pass_tie_open.patch removes the Via2 that stack the guard-ring pads onto the tie bars. The guard rings and the well are then joined only to each other, and LVS reports the body of the devices on a net of its own. signoff/pass.toml lists it as a fault that must fail lvs:bindr_pass after `make layout`.

# Driver layout

The driver bindr_driver is drawn by the same script from the kit's nmosHV, pmosHV, rfpmosHV, rppd and ptap1 PCells, with the sizes of cells/bindr_driver.sp. It measures 71.03 by 53.38 µm (3792 µm²).

![bindr_driver, NMOS row at the bottom, PMOS column in one well above](bindr_driver.png)

The NMOS row holds the 48-finger common-source device, the rppd degeneration resistor and the 16-finger release switch. Each NMOS has its fingers joined by a poly bar on top, its Metal1 strips widened to take one Via1 column, and Metal2 bars for source and drain over the lower and upper halves of the fingers. A ptap1 strip runs under the whole row and carries VSS, so every N+ area lies within 14 µm of a substrate tie.

The mirror diode (30 fingers) and the sense device (one finger) are rfpmosHV cells abutted in one column, so their wells merge. The clamp is a pmosHV beside them whose well overlaps theirs. One ThickGateOx rectangle covers the PMOS group. Six Metal3 bars run over the column, alternately VIN and GATE, as in the pass device. The GATE bars run down to the drain bar of the common-source device, and the guard rings reach VIN through Metal3 tie bars.

| Port | Layer | Place |
|---|---|---|
| VIN | Metal4 | band over the PMOS column |
| VSS | Metal2 | strip over the substrate tie |
| IN | Metal2 | gate bar of the common-source device |
| GATE | Metal3 | rail beside the clamp |
| SENSE | Metal2 | pad left of the sense device |
| REL | Metal4 | line from the clamp's gate rail to the switch gate |

# OTA layout

The OTA bindr_ota is drawn from nmosHV, pmosHV, rppd, cmim, ptap1 and ntap1 PCells with the devices and sizes of cells/bindr_ota.sp. It measures 174.06 by 101.13 µm (17,603 µm², signoff's area figure at commit 2e1727b), which is 4,397 µm² under the floorplan's budget of 22,000 µm². The first drawing, a single NMOS row under a bus of full-length tracks, measured 638.09 by 102.33 µm (65,296 µm²).

![bindr_ota, fixed sinks at the bottom under the soft-start capacitor, adaptive sinks and switches above them, PMOS rows at the top](bindr_ota.png)

## Floorplan

The cell holds three pairs of facing unit rows. From the bottom they are the fixed sinks (l = 16 µm), the adaptive sinks (l = 8 µm) with the soft-start resistor and the small NMOS devices, and the PMOS devices. In each pair the lower row has its gates on top and the upper row its gates at the bottom, and both rows land on one band of Metal4 tracks that lies over their facing halves. A fourth band, the middle band, lies over the top of the adaptive pair and the lower PMOS row and carries the nets that join NMOS and PMOS. The bands take no area of their own.

| Band | Landings | Tracks, from the bottom |
|---|---|---|
| sinks | both fixed-sink rows | nb, CC, VSS, OUT, pb |
| adaptive | both adaptive rows, the soft-start resistor, xmnc, xmnad, xmna3 | pt, OUT, VSS, CC, ga, nc, refs, refsw, iad, pa |
| middle | the switches right of the upper adaptive row, xmxcl left of it, the pair and the lower PMOS row | REF, refsw, REL, relb, EN, enb, nb, nc, iad, ga, pt, pb, IB, pa, pd, CC, VSS, OUT, VIN, FB, refs, tail |
| pmos | the upper PMOS row | pd, pb, VIN, iad, IB, IADAPT, pt, tail |

Each unit lands its gate, source and drain on Metal2 bars and takes them to its band on three Metal3 stubs at its left end, with Via2 at the bar and Via3 at the track. The stubs of a row stand on a grid of 1.3 µm, and the two rows of a band use grids offset by 0.65 µm, so a stub from below never meets one from above whatever the order of the tracks. The bars are 0.5 µm high, the source bar beside the gate and the drain bar at the far end of the fingers. A finger shorter than 2 µm has both bars beyond its far end on lengthened Metal1 strips. A track runs from its first landing or riser to 0.5 µm past its last. A net that lands in several bands is joined by Metal5 risers at fixed places (17 in all), and VSS and VIN also run on Metal3 lines along the left and right edges through every tie.

Nothing else uses Metal5, so the soft-start cap_cmim (51.3 µm square, 3.9 pF) lies over the left third of both sink pairs instead of beside them. Its Metal5 bottom plate is VSS and takes Via4 from the VSS tracks of the sinks and adaptive bands under it. Its top plate reaches the refs track through a TopMetal1 tongue, TopVia1 and a Metal5 island above the plate. The kit's DRC deck has no rule against metal or devices under a MIM, only the plate's own enclosures and spaces. No riser passes under the plate, and the plate screens the rows under it from refs. The 190 µm rppd resistor is drawn as 14 serial segments of 13.57 µm (189.98 µm in all) in the lower adaptive row, right of the array.

The loop's nodes are drawn as follows (lengths of each layer, from the drawing script at commit 2e1727b):

| Net | Metal4 tracks | Metal3 stubs | Metal5 risers |
|---|---|---|---|
| OUT (x) | 167 µm: sinks 19, adaptive 74, middle 75 | 154 µm | 57 µm |
| CC | 262 µm: sinks 56, adaptive 92, middle 115 | 191 µm | 57 µm |
| FB | 11 µm, middle | 3 µm | none |

In every band VSS or VIN lies between any two of FB, OUT and CC, and the CC and OUT risers have the VSS riser between them. FB lands only on the gates of xmp2, whose stubs end above the OUT track. The clamp xmxcl stands left of the upper adaptive row, below the pair, so that the OUT track of the middle band ends at the pair and the mirror.

## Matching

Matched devices are split into units and placed about a common centroid, with a shorted dummy at each end of a row. Dummies have drain, gate and source on the well or substrate net, so LVS drops them.

| Group | Units, left to right | Unit |
|---|---|---|
| input pair xmp1 (A), xmp2 (B) | D A B B A D, in its own n-well tied to tail | 70 µm, 7 fingers, l = 1 µm; dummies one finger of 10 µm |
| fixed sinks xmn1 (A), xmn2 (B), diode xmnb (X), xmnbb (Y) | lower row D X A A B A Y D, upper row D Y A B A A X D | one finger, l = 16 µm; 13 µm (A, D), 9 µm (B), 12 µm (X, Y) |
| adaptive sinks xmna1 (A), xmna2 (B), diode xmnga (G), xmngt (T) | lower row D A B G T B A D, upper row D B A G A B D, half a unit in | 30 µm, 2 fingers, l = 8 µm; dummies one finger of 15 µm |
| signal mirror xmp3 (A), xmp4 (B) | D A B B A D | 16 µm, one finger, l = 1 µm |
| bleed source xmpbs (S), diode xmpbd | S xmpbd S | 30 µm, 4 fingers, l = 8 µm (S) |

In the fixed-sink array xmn1, xmn2, xmnb and xmnbb share one centroid in both directions. In the adaptive array xmna1 and xmna2 share theirs, while the diode's lies 4.6 µm left of it and xmngt stands 9.2 µm right of it, because the upper row is one unit shorter. xmpbs is drawn as two units of 30 µm on either side of its diode. The schematic is unchanged, since every split keeps each device's total width, length and finger count.

The pair's n-well is tied to tail by an ntap1 strip under it. The other PMOS devices share one n-well tied to VIN by ntap1 strips under the lower row and over the upper row, 1.9 µm from the pair's well. The NMOS rows have ptap1 strips below the fixed sinks, between the two arrays and above the adaptive rows, so every N+ area lies within 16 µm of a substrate tie. One ThickGateOx rectangle covers the whole cell.

## Extracted capacitance

`make extracted` at commit 2e1727b (Magic, capacitance only), beside the first drawing at commit a419ec4:

| Net | Total | To VSS | To the other two of FB, OUT, CC | First drawing, total |
|---|---|---|---|---|
| OUT (x) | 89.9 fF | 44.6 fF | FB 6.4 fF, CC 1.3 fF | 196.0 fF |
| CC | 131.5 fF | 61.9 fF | OUT 1.3 fF, FB 0.4 fF | 210.7 fF |
| FB | 32.8 fF | 2.2 fF | OUT 6.4 fF, CC 0.4 fF | 82.8 fF |

Most of the coupling between FB and OUT and between FB and tail (22.5 fF) lies inside xmp2, between its drain strips and its gate fingers, as in the first drawing.

## Ports

Each port is a pin on its Metal4 track at the track's left end, labelled at the place given.

| Port | Band | Place (x, y in µm) |
|---|---|---|
| VIN | pmos | 3.3, 88.7 |
| VSS | sinks | 0.6, 19.2 |
| REF | middle | 135.9, 59.7 |
| FB | middle | 19.5, 78.7 |
| OUT | middle | 4.6, 76.7 |
| CC | middle | 10.4, 74.7 |
| IB | middle | 126.1, 71.7 |
| IADAPT | pmos | 108.6, 91.7 |
| EN | middle | 136.5, 63.7 |
| REL | middle | 134.6, 61.7 |

# Driver and OTA verification

signoff/driver.toml and signoff/ota.toml check each block alone, with capacitance extracted ("c"). Both end SIGNOFF PASS, the driver in `signoff run` at commit 6f24195 and the compact OTA at commit 2e1727b. `make rules` and `make antenna` count no violation on either block.

The driver_g2 bench (benches/driver_g2.sp) drives IN through 4 kΩ, loads GATE with twelve pass-device instances whose drain is held at 1.2 V and sweeps IN. It prints G2, the slope of the pass current against the IN voltage, where that current crosses 5 mA. The row asks for 15 to 30 mS.

The ota_gain bench (benches/ota_gain.sp) loads OUT with the zero resistor and C_x of the top, a 480 µm NMOS gate standing in for the driver, and 1.5 pF on CC. It feeds IB with 4 µA and IADAPT with the sense current at 5 mA, closes the loop at DC through a large inductor so that OUT rests at 0.8 V, and prints the gain from FB to OUT at 1 Hz. The row asks for at least 30 dB.

| Corner | G2, extracted | OTA gain, extracted |
|---|---|---|
| tt, 1.65 V, 27 C | 20.3 mS | 44.2 dB |
| slow, 1.5 V, −40 C | 19.1 mS | 45.2 dB |
| fast, 1.8 V, 85 C | 21.1 mS | 41.0 dB |

G2 from `signoff run signoff/driver.toml` at commit 6f24195, the OTA gain from `signoff run signoff/ota.toml` at commit 2e1727b (44.21, 45.17 and 41.00 dB, as on the first drawing).

## Adding a block

A block gets a drawing function in scripts/draw_layout.py that returns its top cell, named as the block, and an entry in the script's BLOCKS table. Its name goes into DRAWN in the Makefile, so that `make layout` checks its GDS and `make rules` and `make antenna` check it, and into PICTURES in scripts/draw_picture.py for its picture.

# Bias layout

The bias cell bindr_bias is drawn by the same script from nmosHV, pmosHV, rppd, ptap1 and ntap1 PCells with the sizes of cells/bindr_bias.sp. It measures 71.91 by 66.23 µm (4763 µm², commit a26c2ff).

![bindr_bias, sink rows at the bottom, the core rows, the output row with the resistor, PMOS rows at the top](bindr_bias.png)

From the bottom up, the cell holds the minimum-current sink in seven rows, the two core rows with a channel between them, the row of output sinks with the start-up and enable devices, and the PMOS rows in one n-well with an ntap1 strip along its top. The core resistor stands beside the output row. Ptap1 strips under the sinks, between the sinks and the core and under the output row carry VSS, so every N+ area lies within 12 µm of a substrate tie.

Each sink row is one PCell of 20 fingers (18 in the last) of 2 by 2 µm, one instance of the schematic's xsink1 to xsink7, and its drain, gate and source bars run left on Metal2 to the spines. Five Metal3 spines at the left edge (NB, VSS, IB_SINK, PB and NS) join the sink rows and the two channels. A channel is a set of Metal4 tracks, one a net, between two rows of units. Each unit lands its source, drain and gate on Metal2, and a Metal3 stub rises to its net's track from the row below or falls to it from the row above. The second core row and the PMOS rows are shifted so that their stubs fall between those of the row that faces them, and the script stops with an error where two stubs of different nets would touch. A track runs from its spine or its first landing to its last. The lower channel carries VSS, NS, PB and NB, and the upper one VSS, IB_MON, IB_DRV, IB_OTA, NS, NB, SENSE, PB, ENB, EN and VIN.

A VSS line on Metal2 runs between the sink rows. Without it the gate bar of one row lay 0.86 µm from the drain bar of the next, and the extraction held 40 fF from IB_SINK (VOUT in the top) to NB. That coupling took 3.75 mV of undershoot at ff_wcs (the section on the top's margins below), and the shields bring it down to 24.6 fF. The rest of it lies between the gate poly and the drain strips inside the fingers.

| Group | Units, left to right | Unit |
|---|---|---|
| core xn1 (A) and xn2 (B), both rows | D B B A B B B B A B B D | nmosHV, 2 by 2 µm, one finger |
| mirror xp1 (A) and xp2 (B) | D A B B A D | pmosHV, 4 by 2 µm, one finger |
| core resistor xr1 to xr6 | D 1 2 3 4 5 6 D | rppd, 1 by 12.275 µm |
| output sinks xota, xdrv, xmon | first in the output row, over the core | 4, 2 and 1 fingers of 2 by 2 µm |

The four units of xn1 take the same two columns in both core rows, so the 1:4 pair shares one centroid. The resistor's six segments of 12.275 µm keep the value of the schematic's former 75 µm resistor within 0.02 %, because each segment adds two heads of 35 Ω, and the schematic now holds the same segments and dummies. Dummies have every terminal on VSS (NMOS and resistors) or VIN (PMOS), so LVS drops them.

| Port | Layer | Place |
|---|---|---|
| VIN, EN, IB_OTA, IB_DRV, IB_MON | Metal4 | tracks of the upper channel at the left edge |
| IB_SINK | Metal3 | spine at the left edge, labelled at its foot |
| VSS | Metal2 | strap over the lowest substrate tie |

`make extracted` merges the 184 extracted fingers into 24 devices. They are the schematic's devices one for one, with the sink in six instances of 20 fingers and one of 18 as in the schematic, plus one merged NMOS dummy and one PMOS dummy. The core's resistor node keeps its name (ns), so the top's benches still read v(xdut.xcore.xbias.ns). The extracted wiring holds 552 fF in all, 325 fF of it on NB (200 fF to VSS), 124 fF on IB_SINK and 56 fF on PB.

# Divider layout

The divider bindr_divider is drawn from fourteen rppd PCells of 1.5 by 56.9 µm, upright at a pitch of 2.5 µm, with the sizes of cells/bindr_divider.sp. It measures 36.46 by 64.33 µm (2345 µm²).

![bindr_divider, the units upright, links above and below, VSS strap at the bottom](bindr_divider.png)

The seven units above the tap (U) and the five below it (L) are interleaved so that their centroids lie 0.17 unit pitches apart, the closest that 7 and 5 units in one row allow, with a dummy at each end:

| Position | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Unit | D | U | L | U | L | U | U | L | L | U | U | U | L | D |

The chain runs from VOUT through the U units from left to right, then through the L units from right to left, so the tap (FB) joins the two rightmost units and its track is about 3 µm long. Each link joins two heads on the same side, and the links alternate between the top and the bottom of the row. They run in a channel above and one below the row, as in the bias cell, where links that do not overlap share a Metal4 track and the others take a second one. The dummies' heads and the last L unit's lower head run down on Metal2 to a ptap1 strip that carries VSS.

| Port | Layer | Place |
|---|---|---|
| VOUT | Metal2 | pad at the lower head of unit 1 |
| FB | Metal4 | tap track over units 11 and 12 |
| VSS | Metal2 | strap over the substrate tie |

The extraction holds 0.92 fF from FB to VSS and 0.34 fF from FB to the units' bodies. Each unit's body is a floating net of 12 to 14 fF in Magic's netlist (doc/notes/extracted-resistor-bodies.md), while the rppd model carries the body's own capacitance.

# Compensation layout

The compensation cell bindr_comp holds C_x, a 31.6 µm square of cap_cmim (1.5 pF), Cc, a 30.8 µm square (1.42 pF), and the 6 kΩ zero resistor R_z (rppd, 1 by 23.1 µm), with the sizes of cells/bindr_comp.sp. It measures 72.63 by 36.23 µm (2631 µm², commit e2fa229). Cc was a 31.6 µm square (1.5 pF) until the compact OTA entered the top, and the section on the top's margins below gives the reason for the change.

![bindr_comp, R_z at the left, C_x and Cc to the right, VSS strap at the bottom](bindr_comp.png)

Each capacitor's top plate (TopMetal1) carries the node that must stay light: CC for Cc and xz for C_x. Their Metal5 bottom plates carry VOUT and VSS, whose capacitance to the substrate does no harm. R_z stands left of C_x, with X at its lower head, and its upper head climbs to a Metal5 island and through TopVia1 to C_x's top plate. A Metal5 tab joins C_x's bottom plate to the ptap1 strip under the cell.

| Port | Layer | Place |
|---|---|---|
| CC | TopMetal1 | top plate of Cc |
| VOUT | Metal5 | tab on the right of Cc's bottom plate |
| X | Metal2 | pad at the lower head of R_z |
| VSS | Metal2 | strap over the substrate tie |

Extracted wiring capacitance (`make extracted` at commit e2fa229, Magic, capacitance only), besides Cc and C_x themselves:

| Net | Total | Largest parts |
|---|---|---|
| X | 0.42 fF | VSS 0.35 fF |
| CC | 6.81 fF | VSS 3.54 fF, VOUT 2.12 fF, xz 1.15 fF |
| xz | 9.56 fF | VSS 8.12 fF, CC 1.15 fF |
| VOUT | 13.51 fF | VSS 11.31 fF |

# Bias, divider and compensation verification

signoff/bias.toml, signoff/divider.toml and signoff/comp.toml check each block alone, with capacitance extracted ("c"). Each ends SIGNOFF PASS, and the divider's configuration also catches its planted fault (`signoff run -j 1` of each at commit f4f89cd). `make rules` and `make antenna` count no violation on any of the three.

The bias_current bench (benches/bias_current.sp) enables the cell through 1 kΩ from VIN and loads each output as the top does: IB_OTA, IB_DRV and IB_MON each with a PMOS diode of the size of the OTA's bias device, the driver's mirror diode and the comparator's bias device, and IB_SINK with 1.2 V. Each diode is fed through a zero-volt source, which reads the port current. The row bounds IB_OTA, 1:1 with the core, at 2.6 to 5.6 µA at both ends of the temperature range. The OTA's and driver's budgets were read with 2.72 µA at slow and 5.33 µA at fast (doc/notes/bias-current-spread.md), and the row allows 5 % beyond either end.

| Corner | IB_OTA at −40 C | IB_OTA at 85 C | IB_SINK at −40 C | IB_SINK at 85 C |
|---|---|---|---|---|
| tt, 1.65 V | 3.25 µA | 4.55 µA | 114.6 µA | 158.5 µA |
| slow, 1.5 V | 2.74 µA | 3.91 µA | 98.4 µA | 137.7 µA |
| fast, 1.8 V | 3.88 µA | 5.34 µA | 134.9 µA | 184.5 µA |

The divider_ratio bench (benches/divider_ratio.sp) holds VOUT at 1.2 V, loads FB with the gate of a device of the OTA's input pair, and prints the VOUT at which the loop would hold FB at 0.5 V, less 1.200 V. The row asks for 3 sigma of 30 samples within ±3.6 mV, the divider's share of the VOUT error budget. It reads −2.17 and +1.85 mV at tt (mean less and plus 3 sigma). With mismatch the kit's resistor models are the typical ones at every corner, so the row runs at tt, and samples at slow and fast give the same figures. The first drawing, with units 1 µm wide, missed this row (doc/notes/divider-matching.md).

The comp_values bench (benches/comp_values.sp) drives VOUT and then X with a small signal, holds CC at an AC ground that reads the current through Cc, and prints Cc and C_x at 100 kHz and the zero of R_z and C_x, where the phase at X crosses −45 degrees. The row holds the zero within 13 to 23 MHz. The kit's corners of the two passives alone put it at 14.6 to 21.7 MHz, and the Cc loop, which crosses at 17.8 to 25.6 MHz at ss_bcs between 1 and 3 mA (commit e2fa229), takes its phase from it (doc/notes/crossing-compensation.md).

| Corner | Cc | C_x, with X's wiring | zero |
|---|---|---|---|
| tt | 1.430 pF | 1.516 pF | 17.56 MHz |
| slow | 1.572 pF | 1.666 pF | 14.67 MHz |
| fast | 1.288 pF | 1.367 pF | 21.40 MHz |

These figures are from `signoff run signoff/comp.toml -j 1` at commit e2fa229, which ends SIGNOFF PASS with DRC and LVS. C_x and the zero are those of the first drawing, whose Cc read 1.505, 1.655 and 1.356 pF.

tests/faults/divider_tap_moved.patch draws the tap one unit early, 6 units over 6, while the schematic keeps 7 over 5. signoff/divider.toml lists it as a fault that must fail lvs:bindr_divider after `make layout`, and LVS reports 341.4 µm of rppd above FB against the schematic's 398.3 µm.

## Margins of the top

Each block entered signoff/bindr.toml in turn, with its layout, extraction and parasitics "c". After each step the top's closest margins were run again: `signoff sim signoff/crossings.toml load_step --corner ff_wcs`, `signoff sim signoff/crossings.toml loop --corner ss_bcs` and `signoff sim signoff/bindr.toml loop --corner fast`, at the commit named, one corner a run and without mismatch. The phase margins are the lowest over the loop bench's nine loads.

| Step (commit) | Undershoot, ff_wcs | Phase margin, ss_bcs | Inner margin, ss_bcs | Phase margin, fast | Inner margin, fast |
|---|---|---|---|---|---|
| all three as schematic (a419ec4) | 146.76 mV | 60.30° | 46.61° | 57.00° | 48.32° |
| bias extracted (34b184c) | 148.45 mV | 59.17° | 46.83° | 55.86° | 48.55° |
| compensation extracted (92d0b07) | 149.03 mV | 59.15° | 46.90° | 55.85° | 48.61° |
| divider units 1.5 µm wide, schematic (2f960cc) | 149.93 mV | 58.57° | 47.25° | 55.27° | 49.08° |
| divider extracted (8dff7d9) | 150.11 mV | 58.46° | 47.34° | 55.15° | 49.19° |
| VSS shields between the sink rows (a26c2ff) | 148.49 mV | 59.29° | 46.99° | 56.00° | 48.87° |
| compact OTA extracted, shifters as schematic (e1803ad) | 139.00 mV | 61.36° | 44.94° | 58.15° | 46.83° |
| level shifters extracted (5f28a87) | 139.00 mV | 61.36° | 44.94° | 58.15° | 46.83° |
| Cc 1.42 pF in place of 1.5 pF, shifters as schematic (e2fa229) | 143.16 mV | 59.22° | 47.03° | 55.97° | 48.91° |
| every block extracted, the supply monitor and shifters too, Cc 1.42 pF (84a54f6) | 143.16 mV | 59.22° | 47.03° | 55.97° | 48.91° |

Of the bias, divider and compensation, no block cost more than 2 mV or 2 degrees alone. The bias cost most, 1.69 mV and 1.1 degrees of the outer margin, through the coupling from IB_SINK (VOUT) into NB. The steps together took the undershoot at ff_wcs past its 150 mV limit, and the shields between the sink rows brought it back to 148.49 mV (doc/notes/sink-coupling-undershoot.md). At commit a26c2ff the quiescent current at tt is 211.5 µA as before, the undershoot at tt 119.96 mV (118.24 mV as schematic), the bias start-up at tt 0.233 µs, and the model's undershoot error at tt 4.11 mV, each from `signoff sim signoff/bindr.toml` of its bench.

The compact OTA, with 90 fF on OUT and 132 fF on CC in place of 196 and 211 fF, took 9.5 mV off the undershoot at ff_wcs. It cost the inner loop 2.05° at ss_bcs and 2.04° at fast, over the 2° at which a block's wiring is reported, and left 44.94° at ss_bcs and 2 mA, under the 45° limit, with the Cc loop crossing at 23.3 MHz. The trials in the note point to the lighter x: scaling Cc and C_x up together, which shrinks the share of x's own capacitance in the same way, lost 1.0°. Cc of 1.42 pF gives the inner loop 47.03° at ss_bcs for 4.2 mV of the undershoot, and C_x and R_z stay as they were (doc/notes/compensation-after-drawing.md, with the sensitivity of each size). The runs at e1803ad and e2fa229 were `signoff sim signoff/crossings.toml loop --corner ss_bcs,fast,tt,slow -j 2` and `signoff sim signoff/crossings.toml load_step --corner ff_wcs -j 2`. At tt and slow the inner margin went from 47.75° and 48.74° to 49.93° and 50.95°, and the phase margin from 60.99° and 64.08° to 58.83° and 61.95°. The note also gives the undershoot at the other corners and the loop at the other crossings after the change, all met. With every block drawn and merged (commit 84a54f6), `signoff sim signoff/crossings.toml load_step --corner ff_wcs -j 1` and `signoff sim signoff/crossings.toml loop --corner ss_bcs,fast -j 1` give the same figures to the printed digit, so neither the supply monitor nor the shifters move these margins.

# Level shifter layout

The level shifter bindr_ls is drawn by the same script from nmos, pmos, nmosHV, pmosHV, ptap1 and ntap1 PCells with the devices and sizes of cells/bindr_ls.sp. It measures 25.03 by 18.94 µm (474 µm², commit a51575f). The top places it three times, once for each enable.

![bindr_ls, NMOS row at the bottom, the channel, PMOS row with its two wells at the top](bindr_ls.png)

The NMOS row stands on a ptap1 strip that carries VSS, and the PMOS row sits under two ntap1 strips, one for the core inverter's VCORE well and one for the VIN well of the thick-oxide PMOS. The core inverter takes the left end of both rows, about 2 µm from the thick-oxide shape, which covers every hv device and its ties. A channel of six Metal4 tracks between the rows carries the signal nets, as in the bias cell. OUT and OUTB share one track from its opposite ends. The source terminals drop straight onto the supply straps, on Metal2 for the single short fingers.

| Row | Units, left to right | Unit |
|---|---|---|
| NMOS | xinvn, then xforceout, xoutn, xpulla, xpull, xforce, xoutbn | nmos 0.5 by 0.2 µm, then nmosHV of 1 or 2 by 0.45 µm |
| PMOS | xinvp, then xoutp, xlatcha, xlatch, xoutbp | pmos 1 by 0.2 µm in the VCORE well, then pmosHV of 4 by 0.4, 0.5 by 1, 0.5 by 1 and 2 by 0.4 µm in the VIN well |
| channel, from the bottom | RST, IN, INB, SETB, SET, OUT and OUTB | Metal4, 1 µm pitch |

The latch works by ratio, not by matching, since its pull-downs are nine times the latch PMOS in W/L. Even so, the pull-down pair (xpulla, xpull) stands side by side between two NMOS of its own size, and the latch PMOS pair (xlatcha, xlatch) side by side in the VIN well. The PMOS row stands 1.35 µm in from the NMOS row, so that no stub from above meets one of another net from below. Where two stubs of one net overlap they share one Via3.

| Port | Layer | Place |
|---|---|---|
| IN, RST, OUT | Metal4 | tracks of the channel at the left edge |
| OUTB | Metal4 | right end of the shared track |
| VSS | Metal2 | strap over the substrate tie |
| VCORE, VIN | Metal2 | straps over the two well ties |

The extraction (`make extracted` at commit a51575f, Magic, capacitance only) holds 29.2 fF of wiring in all. No net carries more than 7.3 fF (SET), OUT has 5.5 fF, and the latch nodes SET and SETB couple by 1.25 fF.

## Verification

signoff/ls.toml checks the cell alone with capacitance extracted ("c"), and `signoff run signoff/ls.toml -j 2` at commit fc9a7cf ends SIGNOFF PASS with DRC, LVS and its row. `make rules` and `make antenna` count no violation on it. The first DRC run failed V3.a where two overlapping stubs of one net each placed a Via3 0.11 µm apart (doc/notes/ls-first-drc.md).

The ls_delay bench (benches/ls_delay.sp) drives the three shifters from one source on VCORE through the kit buffers, as the benches drive the top, with RST low. Each output carries the gates that it drives in the top, with their drains and sources at their levels before the edge, and an estimated wire load of a 400 µm route across the core (50 fF) plus the drawn blocks' own port wiring.

| Shifter | Load |
|---|---|
| bias_on | the bias cell's enable inverter and PB switch, the monitor's divider foot switch, enable inverter and bias switch, 71 fF of wire |
| ota_on | the OTA's enable inverter and its four 2 µm off switches, 68 fF of wire |
| rel | the driver's release switch (160 µm, 16 fingers) and gate clamp (10 µm), the OTA's release inverter with the two switches behind it and the reference switch, 87 fF of wire |

The bench prints the delay from IN at half VCORE to OUT within 10 % of VIN of its final level, on both edges, and the row takes the worst of the six. The sequencer moves the enables only on edges of its 10 MHz clock, at least one period (100 ns) apart, so the row asks for 10 ns or less, a tenth of that period, to keep their order and spacing. The release shifter is always the slowest, and its falling edge, where the weak latch PMOS lifts SETB, sets the figure.

| Corner | rel, rising | rel, falling | Worst, extracted | Worst, schematic |
|---|---|---|---|---|
| tt | 4.29 ns | 6.18 ns | 6.18 ns | 5.37 ns |
| slow | 5.67 ns | 7.38 ns | 7.38 ns | 6.20 ns |
| fast | 3.55 ns | 5.54 ns | 5.54 ns | 4.93 ns |

The extracted figures are from `signoff run signoff/ls.toml -j 2` at commit fc9a7cf, the schematic ones from `signoff sim signoff/ls.toml ls_delay --corner tt,slow,fast --schematic` at the same commit.

## Margins

The shifters entered signoff/bindr.toml with their layout key at commit 5f28a87. `signoff sim signoff/crossings.toml load_step --corner ff_wcs -j 2` and `signoff sim signoff/crossings.toml loop --corner ss_bcs,fast -j 2` ran at that commit and again with signoff/bindr.toml as at commit fc9a7cf, where the shifters are still schematic. The two runs agree to every printed digit (the last two rows of the table in "Margins of the top"), because the enables are static in both benches. The shifters cost no undershoot and no phase margin. In the wake bench the enables do switch, and `signoff sim signoff/bindr.toml wake --corner tt,slow -j 2` at commit 38dd73b gives a wake time of 4.70 µs at tt and 4.80 µs at slow. At slow its figures, 30 mismatch samples included, are those of the same run with the shifters as schematic.

The inner margin at ss_bcs reads 44.94° in both runs, under its 45°. That loss comes from the compact OTA's lighter OUT and CC (review finding G10), not from the shifters, and Cc of 1.42 pF mends it ("Margins of the top").

# Supply monitor layout

The supply monitor bindr_monitor is drawn by the same script from nmos, nmosHV, pmos, pmosHV, rhigh, cmim, ptap1 and ntap1 PCells with the devices and sizes of cells/bindr_monitor.sp. It measures 265.79 by 48.60 µm (12,917 µm², signoff's area figure at commit a3c27f6).

The floorplan gives the level shifters and the supply monitor 2,000 µm² together, which the monitor alone misses by 10,917 µm². The divider's row takes 77.4 by 32.7 µm (2,533 µm²) of it, because the window's ratio is held by 37 units of 31.5 µm (doc/notes/supply-monitor.md). The rest comes from the drawing. Every other device stands in one row on either side of the bus, so the rows run about 150 µm, and the bus's 28 tracks take 22.4 µm of the height over the whole length. A folded drawing with the rows stacked beside the divider is not built.

![bindr_monitor, the capacitors at the left, PMOS wells over the bus, NMOS rows and the long pull-up under it, the VIN divider at the right](bindr_monitor.png)

## Structure

A bus of 28 Metal4 tracks, 0.4 µm wide at a pitch of 0.8 µm, runs along the cell. Every device lands its terminals on Metal2 bars, and a Metal3 stub rises to its net's track from below the bus or a Metal5 stub falls to it from above. A track runs from its first landing to just past its last, and a port's track from the left edge.

The PMOS devices stand over the bus in three n-wells, each with an ntap1 strip along its top. From the left they are the power-on reset's thin-oxide devices in a well on VCORE, the thick-oxide devices in a well on VIN, and the comparator's pair in a well of its own on tail. The NMOS devices stand under the bus in one row on a ptap1 strip that carries VSS: the thin-oxide devices, the thick-oxide ones, and the comparator's loads and inverters under the pair. Every N+ area lies within 20 µm of that strip. The shifters' reset pull-up xrstp (0.5 by 110 µm) lies under the substrate tie in an n-well of its own, tied to VIN at its drain end. The delay capacitor (10 µm square, top plate on dly) and the reset capacitor (4 µm square, top plate on VIN) stand over the bus at the left end, with their plates taken to the tracks by Via4. The VIN divider stands right of the rows, across the bus.

The order of the tracks keeps the weak nodes beside quiet ones. The tap lies between VREF and VSS, low between VCORE and IB, and the switched node top between VSS and VIN. VIN_OK is not driven while VCORE ramps or is absent, so it lies between okp and POR_N, away from IB, which follows VIN while the bias is off, and from VCORE (doc/notes/monitor-vin-ok-coupling.md). The tap's track runs 32 µm, from the pair to the divider's left end.

## Matching

The divider's 37 rhigh units (1 by 31.5 µm) stand upright at a pitch of 2 µm in one row, with a dummy at each end whose terminals are all on VSS. Counted from 0 at the left, the 13 units below the tap take places 1, 4, 7, 9, 12, 15, 18, 21, 24, 27, 29, 32 and 35, which are symmetric about the middle place 18. The switched top unit takes place 19 and the other 23 units above the tap take the rest, so the 24 units above the tap share the middle with the 13 below it. The chain runs from the top unit leftward through the upper units and then rightward through the lower ones, so the tap joins the units at places 0 and 1, next to the comparator. Units in series turn in turn, and each link joins two heads on the same side of the row. The links run on Metal2 beyond the heads, on as many levels as their spans need, and the five nodes that leave the row (VIN, top, tap, foot and VSS) land on the bus.

The comparator's pair is drawn as four units of 5 by 1 µm, D A B B A D, where A is xmtap and B is xmref, with a one-finger dummy of the same size at each end. Its n-well holds nothing else and is tied to tail. The dummies have every terminal on tail, so LVS drops them. The pair's NMOS diodes and copies (4 by 4 µm) stand in one row under it without interleaving.

## Ports

Every port is a pin at the left end of its Metal4 track, at x = −34.2 µm.

| Port | Track (y in µm) |
|---|---|
| EN | 8.0 |
| VCORE | 14.4 |
| IB | 16.0 |
| VIN_OK | 18.4 |
| POR_N | 19.2 |
| RST | 22.4 |
| VREF | 25.6 |
| VSS | 27.2 |
| VIN | 28.8 |

## Extracted capacitance

`make extracted` at commit a3c27f6 (Magic, capacitance only) gives 696 fF of wiring in all. The nets of the VIN decision:

| Net | Total | Largest parts |
|---|---|---|
| tap | 13.2 fF | VSS 6.4 fF, tail 3.8 fF, VREF 1.3 fF |
| VREF | 30.3 fF | VSS 11.6 fF, tail 8.5 fF, rsts 4.3 fF |
| top | 33.9 fF | VSS 18.8 fF, VIN 11.3 fF |
| sense | 23.6 fF | VSS 11.3 fF, mirror 4.6 fF, tail 4.0 fF |
| mirror | 21.7 fF | VSS 11.1 fF, sense 4.6 fF, tail 3.4 fF |
| gain | 15.2 fF | VSS 5.3 fF, lift 3.5 fF, okb 3.1 fF |
| low | 18.9 fF | IB 5.3 fF, VSS 4.9 fF, VCORE 4.2 fF |
| IB | 28.1 fF | VIN 6.0 fF, low 5.3 fF, VSS 4.3 fF |
| VIN_OK | 24.1 fF | POR_N 8.8 fF, VSS 7.0 fF, dlyb 2.9 fF |

Most of the coupling from VREF and the tap into tail lies inside the pair, between its gates and its sources. POR_N rises only after the reset's delay, when the NOR already holds VIN_OK low.

## Verification

signoff/monitor.toml checks the cell alone, with capacitance extracted ("c"). `signoff run signoff/monitor.toml -j 2` at commit a3c27f6 ends SIGNOFF PASS: DRC finds no violation, LVS matches 83 devices and 9 ports, and the planted fault below is caught. `make rules` and `make antenna` count no violation on the cell.

The monitor_trips bench (benches/monitor_trips.sp) feeds IB with 1 µA through a mirror, takes VREF from the testbench's 10 kΩ reference and loads POR_N, VIN_OK and RST with their wiring at the level above. VIN falls at 8 mV/µs from 1.44 to 1.34 V and rises to 1.47 V, then falls at 0.6 V/µs to 1.2 V. The rows bound the rising trip at 1.47 V or less and the falling trip at 1.34 V or more, each 30 mV from its side as room for 3 sigma of mismatch, and allow no change of VIN_OK beyond one each way on the slow ramps.

| Corner | Rising trip | Falling trip | Hysteresis | VIN_OK's fall after VIN passes the falling trip, 0.6 V/µs |
|---|---|---|---|---|
| tt | 1.4286 V (1.4255 V) | 1.3778 V (1.3815 V) | 50.8 mV (44.0 mV) | 261 ns (153 ns) |
| slow | 1.4301 V (1.4270 V) | 1.3785 V (1.3824 V) | 51.5 mV (44.6 mV) | 355 ns (185 ns) |
| fast | 1.4270 V (1.4238 V) | 1.3767 V (1.3804 V) | 50.3 mV (43.4 mV) | 234 ns (141 ns) |

The figures in parentheses come from the schematic (`signoff sim signoff/monitor.toml monitor_trips --schematic` at commit b5f13a6, whose schematic is unchanged since). VIN_OK changes once each way at every corner in both. The wiring slows the comparator, so on the 8 mV/µs ramps both trips move outward by 3 to 4 mV, and the fast fall's delay grows by 93 to 170 ns.

tests/faults/hysteresis_reversed.patch drives the hysteresis switch xmhyst from ok in place of okb, in the schematic and in the drawing alike, so LVS still matches. The top unit is then shorted while VIN reads absent, and the comparator chatters on the slow ramps. signoff/monitor.toml lists it as a fault that must fail spec:monitor_chatter after `make extracted`, and it reads 24 to 48 extra edges over the corners.

In the top, with the monitor extracted at commit a3c27f6, vin_arrival_pg and vin_arrival_vin_ok_early read 0 at tt, slow and fast at both loads, and supply_order_vin_ok_early 0 at tt, slow and fast (`signoff sim signoff/bindr.toml vin_arrival supply_order --samples 0`, with --corner slow and then tt,fast). The first two track orders each missed one of these rows at slow (doc/notes/monitor-vin-ok-coupling.md). The slower comparator narrows the VIN fall at which PG still leads VOUT out of the band to 0.15 V/µs (doc/notes/pg-fast-vin-fall.md).

## Margins of the top with the monitor

The top's closest margins were run with the monitor as schematic, its layout key taken out of signoff/bindr.toml for the run, and on each extracted drawing of the monitor: `signoff sim signoff/crossings.toml load_step --corner ff_wcs`, `signoff sim signoff/crossings.toml loop --corner ss_bcs` and `signoff sim signoff/bindr.toml loop --corner fast`, without mismatch. Every other block is extracted in each run, the OTA in its compact drawing.

| Monitor (commit) | Undershoot, ff_wcs | Phase margin, ss_bcs | Inner margin, ss_bcs | Phase margin, fast | Inner margin, fast |
|---|---|---|---|---|---|
| schematic (b5f13a6) | 139.00 mV | 61.358° | 44.940° | 58.152° | 46.833° |
| extracted, first track order (b5f13a6) | 139.00 mV | 61.358° | 44.940° | 58.151° | 46.833° |
| extracted, VCORE between IB and VIN_OK (fab834d) | 139.00 mV | 61.358° | 44.940° | 58.151° | 46.833° |
| extracted, VIN_OK between okp and POR_N (a3c27f6) | 139.00 mV | 61.358° | 44.940° | 58.151° | 46.833° |

The monitor's wiring moves no margin by more than 0.001 degree, since none of its nets is on the loop's path. The inner margin at ss_bcs lies under the 45 degrees of inner_loop_margin at that crossing with the monitor as schematic too. The compact OTA's wiring took it there (review finding G10), and Cc of 1.42 pF, merged after these runs, mends it ("Margins of the top").

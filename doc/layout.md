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
| bindr_ota | 0 |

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

The OTA bindr_ota is drawn from nmosHV, pmosHV, rppd, cmim, ptap1 and ntap1 PCells with the sizes of cells/bindr_ota.sp. It measures 638.09 by 102.33 µm (65296 µm², `make layout` at commit 6f24195, and again with the 4 µm switch at 5e15abb).

![bindr_ota, NMOS row at the bottom, bus in the middle, PMOS rows and the soft-start capacitor above](bindr_ota.png)

Every NMOS stands in one row under a bus of 24 Metal4 tracks, and every PMOS in a row above it. Each device lands its source, drain and gate on Metal2, and a stub to its net's track rises on Metal3 from the NMOS row and descends on Metal5 from the PMOS row. Single short fingers land on their widened strips instead of bars. One ThickGateOx rectangle covers the NMOS row, and a ptap1 strip under it carries VSS.

From the NMOS row up, the tracks are VIN, REF, FB, VSS, OUT, VSS, CC, IB, IADAPT, EN, REL, enb, relb, refsw, refs, tail, nb, nc, pb, pd, iad, pa, pt and ga. VSS has two tracks, so that OUT (x) is never the neighbour of FB or CC, and every VSS stub from the NMOS row lands on both. A track runs from its net's first landing to 0.2 µm past its last, and the track of a port starts at the left edge, where it is labelled. Short tracks also keep the gates of EN and REL, which have no diffusion on their net inside the block, within the antenna rules. The cumulative ratio up to TopMetal2 is 70 on EN and 29 on REL, against 200.

Matched devices are split into units and placed in a symmetric order with a shorted dummy at each end. Dummies have drain, gate and source on the well or substrate net, so LVS drops them.

| Group | Units, left to right | Unit |
|---|---|---|
| input pair xmp1/xmp2 | D A B B A D | 70 µm, 7 fingers, l = 1 µm |
| fixed sinks xmn1/xmn2 | D A A A B B A A A D | 13 µm (A) and 9 µm (B), one finger, l = 16 µm |
| adaptive sinks xmna1/xmna2 | D A B B A A B B A D | 30 µm, 2 fingers, l = 8 µm |
| mirror xmp3/xmp4 | D A B B A D | 16 µm, one finger, l = 1 µm |

The input pair has its own n-well, tied to tail by an ntap1 strip along its top. Every other PMOS shares one n-well tied to VIN in the same way. The soft-start resistor is drawn as twelve series rppd segments of 15.835 µm beside the NMOS row. Its switch xmsw (4 µm, one finger) stands near the left end of the NMOS row beside the clamp xmss, so that the REF and REL tracks stay short, and the refsw track runs from it to the resistor. The 3.9 pF cap_cmim (51.3 µm square) stands right of the PMOS rows, with its Metal5 bottom plate on the upper VSS track and its top plate reaching the refs track through TopVia1.

Extracted capacitance of the loop's nodes (`make extracted` at commit 6f24195, Magic, capacitance only):

| Net | Total | To VSS | To the other two of FB, OUT, CC |
|---|---|---|---|
| OUT (x) | 196.0 fF | 124.9 fF | FB 7.5 fF, CC 2.9 fF |
| CC | 210.7 fF | 111.6 fF | OUT 2.9 fF, FB 0.7 fF |
| FB | 82.8 fF | 35.6 fF | OUT 7.5 fF, CC 0.7 fF |

The ports (VIN, VSS, REF, FB, OUT, CC, IB, IADAPT, EN, REL) are labelled on their Metal4 tracks at the left edge.

# Driver and OTA verification

signoff/driver.toml and signoff/ota.toml check each block alone, with capacitance extracted ("c"). Both end SIGNOFF PASS (`signoff run` of each at commit 6f24195). `make rules` and `make antenna` count no violation on either block.

The driver_g2 bench (benches/driver_g2.sp) drives IN through 4 kΩ, loads GATE with twelve pass-device instances whose drain is held at 1.2 V and sweeps IN. It prints G2, the slope of the pass current against the IN voltage, where that current crosses 5 mA. The row asks for 15 to 30 mS.

The ota_gain bench (benches/ota_gain.sp) loads OUT with the zero resistor and C_x of the top, a 480 µm NMOS gate standing in for the driver, and 1.5 pF on CC. It feeds IB with 4 µA and IADAPT with the sense current at 5 mA, closes the loop at DC through a large inductor so that OUT rests at 0.8 V, and prints the gain from FB to OUT at 1 Hz. The row asks for at least 30 dB.

| Corner | G2, extracted | OTA gain, extracted |
|---|---|---|
| tt, 1.65 V, 27 C | 20.3 mS | 44.2 dB |
| slow, 1.5 V, −40 C | 19.1 mS | 45.2 dB |
| fast, 1.8 V, 85 C | 21.1 mS | 41.0 dB |

Both from `signoff run` of signoff/driver.toml and signoff/ota.toml at commit 6f24195.

## Adding a block

A block gets a drawing function in scripts/draw_layout.py that returns its top cell, named as the block, and an entry in the script's BLOCKS table. Its name goes into DRAWN in the Makefile, so that `make layout` checks its GDS and `make rules` and `make antenna` check it, and into PICTURES in scripts/draw_picture.py for its picture.

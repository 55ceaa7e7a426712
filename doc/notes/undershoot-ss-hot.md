# Load-step undershoot with slow devices at 85 C

With ss devices, wcs passives, VIN 1.5 V, VCORE 1.08 V and 85 C (ss_hot_1v5 in signoff/hot.toml), the 0.1 to 5 mA step with 500 ns edges dipped 157.67 mV below its light-load level against the specification's 150 mV, on every leaf block extracted. The same deck gives 119.3 mV at the slow corner (-40 C).

## Cause

The dip is deepest about 160 ns into the ramp, near 1.6 mA, before the adaptive bias has followed the load. Until then x climbs at the rate that the OTA's light-load currents give it. Hot, slow devices need the longest climb (x moves 0.387 V from 0.1 to 5 mA at ss_hot_1v5 against 0.325 V at slow), and the fixed tail of 2 µA is what pulls x up at light load. The light-load loop also crosses lowest there (1.07 MHz with no load).

## Trials on the schematic

Each was run with `signoff sim --schematic` on a scratch copy of the cells, the load step at ss_hot_1v5 and the loop at no load, 0.1, 2 and 5 mA at fast (the schematic reads the load step about 6 mV lower than the extracted blocks, and the outer margin at no load within 0.5 deg of them). Before any change the schematic gave 152.0 mV at ss_hot_1v5. All rows below include the cascoded signal mirror and 56 µm pair of doc/notes/psrr-ss-hot.md, which alone give 151.1 mV.

| Fixed tail | Adaptive tail | Cc | Undershoot, ss_hot_1v5 | Outer margin at no load, fast | Inner margin at 2 and 5 mA, fast |
|---|---|---|---|---|---|
| 2 µA | 80 µm | 1.42 pF | 151.4 mV | 59.9 deg | 44.3 deg at 5 mA |
| 4 µA | 80 µm | 1.21 pF | 136.1 mV | 42.9 deg | 49.1 deg at 2 mA |
| 4 µA | 80 µm | 1.42 pF | 124.4 mV | 50.6 deg | 40.9 deg at 2 mA |
| 3 µA | 80 µm | 1.30 pF | 142.4 mV | 51.2 deg | 47.1 deg at 2 mA |
| 4 µA | 80 µm | 1.42 pF, C_x 1.6 pF | 130.7 mV | 49.9 deg | 43.1 and 40.2 deg |
| 4 µA | 60 µm | 1.42 pF | 128.8 mV | 51.8 deg | 43.9 and 41.2 deg |
| 4 µA | 60 µm | 1.35 pF | 132.5 mV | 49.3 deg | 46.8 and 43.8 deg |

Doubling the adaptive tail instead gave 127 mV, but the inner margin fell to 30 deg at fast (doc/notes/psrr-ss-hot.md). A larger fixed tail raises the pair's gm at light load, which speeds the outer loop there, so Cc must stay near its old size. The adaptive tail gives back at 2 to 5 mA the pair's gm that the fixed tail adds, so the inner loop keeps its old margin. Shrinking C_x to 1.3 pF (R_z lengthened to keep the zero) cut the dip to 136.5 mV with a 2 µA tail and Cc of 1.42 pF, but left 35 deg of inner margin at 5 mA.

## A fixed tail larger than the x-side sink

The row with the 4 µA tail, 60 µm and 1.35 pF, drawn and extracted, met the load step at every corner (138.66 mV at ss_hot_1v5), but VOUT rose 277 mV over its settled level at slow and no load in vin_arrival (limit 60 mV). At release FB is near 0 V, so xmp2 carries the whole fixed tail into x, while x's fixed pull-down xmn2 carried 2 µA, sized for half of the old 2 µA tail and the mirror's standing current. x rose faster than it could fall, passed its level, and VOUT overshot before the soft start had ramped. With a 2 µA tail the same deck gave 0.88 mV, and with 3 µA 0.77 mV (schematic, slow, no load).

## Attempts

The row with the 4 µA tail, 60 µm and 1.35 pF and the 36 µm x-side sink, with the cascoded mirror of doc/notes/psrr-ss-hot.md, was drawn and extracted and met the load step at every corner run (138.25 mV at ss_hot_1v5), and two further attempts on the mirror gave 136.8 mV (OTA schematic) and 142.04 mV (extracted). Each broke another row (doc/notes/attempts/ss-hot-1.md to ss-hot-3.md), so none is in the product: the fixed tail is 2 µA, xmn2 18 µm and Cc 1.42 pF again, and the row stays in signoff/pending with its figure of 157.67 mV.

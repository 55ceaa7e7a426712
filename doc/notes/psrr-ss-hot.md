# Supply rejection with slow devices at 85 C

With ss devices, wcs passives, VIN 1.5 V, VCORE 1.08 V and 85 C (the corner ss_hot_1v5 of signoff/hot.toml), psrr_10k read 35.96 dB at 5 mA against the specification's 40 dB, on every leaf block extracted. The same deck gives 44.44 dB at the slow corner (-40 C). Typical devices at 1.5 V and 85 C gave 40.7 dB.

## Cause

At 10 kHz the loop holds the gate against VIN through x, and the rejection is about β·gm1·r_op, where r_op is the resistance through which a ripple on VIN pushes current into x (review finding F5). The operating point at 5 mA on the schematic, read with a scratch deck that prints each device's small-signal parameters and the AC voltages of the OTA's nodes at 10 kHz with 1 V on VIN:

| Quantity | slow | ss_hot_1v5 |
|---|---|---|
| tail | 1.257 V | 1.116 V |
| x | 1.005 V | 0.958 V |
| VSD of xmp2 (vdss) | 0.253 V (0.088 V) | 0.158 V (0.133 V) |
| gds of xmp2 | 0.26 µS | 2.30 µS |
| gds of xmp4 | 0.28 µS | 0.36 µS |
| x per volt of VIN | 0.115 | 0.162 |
| gm1 | 140 µS | 124 µS |
| r_op = psrr / (β gm1) | 2.86 MΩ | 1.22 MΩ |

The pair's VSG falls by 0.14 V from -40 to 85 C while x falls by 0.05 V, so xmp2 leaves saturation at 5 mA and its conductance rises ninefold. The current into x then has two parts of similar size at ss_hot_1v5: the swing of x times the conductance at x (0.47 µA a volt, 0.37 µA of it through xmp2) and xmp4's conductance across VIN less x (0.30 µA a volt). Mending the headroom of xmp2 alone leaves the second part, which bounds the rejection near 40 dB.

## Trials on the schematic

Each was one change to cells/bindr_ota.sp or cells/bindr_comp.sp in a scratch copy, run with `signoff sim --schematic` at ss_hot_1v5 (psrr) and with the loop bench at tt and fast. On the schematic the inner (Cc) loop margin before any change was 45.6 deg at tt and 44.8 deg at fast (49.93 and 48.91 deg extracted), so a trial that costs it degrees cannot be drawn.

| Trial | psrr_10k, ss_hot_1v5 | Cost |
|---|---|---|
| pair 140 to 35 µm (headroom alone, xmp2 at 0.26 V) | 36.6 dB | gm1 30 % lower; 41.6 dB at slow |
| pair's well on VIN (body effect, xmp2 at 0.29 V) | 38.9 dB | psrr_1m about 19.5 dB at every corner |
| adaptive tail doubled | 42.6 dB | inner margin 33 deg at tt, 30 deg at fast |
| adaptive tail and sinks raised together | 39.9 dB | inner margin 4 deg lower |
| signal mirror 2 µm long | 37.9 dB | inner margin 32 deg at tt |
| 0.5 pF from FB to VSS | 42.6 dB (with the doubled tail) | outer margin 30 deg at fast |
| signal mirror cascoded, pair 140 µm | 41.4 dB | inner margin 2.4 deg lower |
| signal mirror cascoded, pair 56 µm, fixed tail 4 µA, Cc 1.21 pF | 47.2 dB | inner margin 2.3 and 1.5 deg higher at tt and fast |

## Attempts

Three changes were built and run; each met this row and broke another, so none is in the product, and the row stays in signoff/pending with its figure of 35.96 dB. Each has its record, with its runs and figures:

1. doc/notes/attempts/ss-hot-1.md: the signal mirror cascoded, a 56 µm pair, a 4 µA fixed tail and Cc of 1.35 pF, drawn and extracted. 44.33 dB, but the sign-off in CI missed vin_trip_fall_margin (-0.428 V at tt with mismatch) and vin_arrival_pg (0.037 us at slow).
2. doc/notes/attempts/ss-hot-2.md: the mirror 96 µm by 1.5 µm. 45.1 dB, but the inner loop margin fell to 44.2 deg at ss_bcs, and vin_arrival_pg read 0.025 us at slow.
3. doc/notes/attempts/ss-hot-3.md: the mirror 48 µm by 1.5 µm, CC lifted and a lead capacitor on the VIN comparator's input, drawn and extracted. 42.99 dB, but the inner loop margin fell to 43.8 deg at fast.

With the 56 µm pair, whose gm at 5 mA is about a quarter below the 140 µm pair's, VOUT at slow and 5 mA droops faster as VIN falls towards 1.32 V (1.1768 V against 1.1801 V at 1.32 V, schematic OTA of the third attempt with a 3 µm diode), so in the first two attempts VOUT left the band before the VIN comparator's output fell, and the third held it by 1.6 mV of VIN only with the lead capacitor. Meeting both rows needs a faster VIN comparator or more loop gain near dropout, beside a signal mirror whose offset and pole both fit; none is built.

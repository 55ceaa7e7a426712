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

Three changes were built and run; each met this row and broke another, so none is in the product, and the row stays in signoff/pending with its figure of 35.96 dB.

1. The signal mirror cascoded on both sides (xmp3c, xmp4c, gate vc from a 1 µm by 1 µm diode fed from IB and the adaptive sinks), the pair 56 µm, with the load-step changes of doc/notes/undershoot-ss-hot.md (fixed tail 4 µA, xmn2 36 µm, xmn1 96 µm, adaptive tail source 60 µm, Cc 1.35 pF), drawn and extracted. psrr_10k read 44.33 dB at ss_hot_1v5. The sign-off in CI on that tree missed two rows that held before: vin_trip_fall_margin read -0.428 V at tt, 1.8 V, mismatch sample 13 (5 of 180 values outside), and vin_arrival_pg 0.037 us at slow and 5 mA. The 32 µm by 1 µm mirror, now carrying 15 µA at 5 mA beside a pair of 5 µA, set most of the offset: VOUT at 5 mA spread 5.7 mV at one sigma over 30 samples at tt and 1.8 V, against 3.6 mV before. And the cascode took x's headroom: at slow, 1.33 V and 5 mA xmp4c was in triode with x at 1.06 V, and as VIN fell at 0.15 V/us VOUT left 2 % at 1.319 V while the VIN comparator fell at 1.313 V.
2. The mirror 96 µm by 1.5 µm, its cascodes 96 µm, the cascode diode 3 µm wide (OTA schematic, other blocks extracted): psrr_10k 45.1 dB and undershoot 136.8 mV at ss_hot_1v5, VOUT at 5 mA spread 2.8 mV over 18 samples, x reached 1.10 V at slow and 1.30 V. The inner loop margin fell to 44.2 deg at ss_bcs and 44.8 deg at fast, under the 45 deg row, from the mirror's larger gate area, and VOUT still left 2 % at 1.317 V of VIN in vin_arrival at slow (0.025 us with PG high).
3. The mirror 48 µm by 1.5 µm in eight units, its cascodes 64 µm, the cascode diode 2 µm wide, the folding cascode's gate diode 6 µm long (CC 0.08 V higher at slow, so that the adaptive sinks' drain voltages come closer), and a 54 fF capacitor across the upper leg of the supply monitor's VIN divider, so that the comparator's input leads a falling VIN; drawn and extracted, with both blocks at SIGNOFF PASS in their own configurations. psrr_10k read 42.99 dB and undershoot 142.04 mV at ss_hot_1v5, iq 218.28 µA at tt. The inner loop margin fell to 44.6 and 43.8 deg at fast at the two heaviest loads of the loop bench, under the 45 deg row, from the larger gate area at pd, and in vin_arrival at slow and 5 mA VOUT left 2 % at 1.3174 V of VIN, 1.6 mV before VIN_OK fell: against the wiring of the tap, the capacitor moved VIN_OK by 5.5 mV only, where the schematic gave 43 mV. With a 3 µm diode (schematic OTA) the same mirror gave 39.5 dB at ss_hot_1v5, where xmp4 left saturation.

In each, VOUT at slow and 5 mA drooped faster as VIN fell towards 1.32 V than with the 140 µm pair (1.1768 V against 1.1801 V at 1.32 V with the 3 µm diode of the third), since the 56 µm pair's gm at 5 mA is about a quarter lower, so VOUT left the band before the VIN comparator's output fell. Meeting both rows needs either a faster VIN comparator or more loop gain near dropout; neither is built.

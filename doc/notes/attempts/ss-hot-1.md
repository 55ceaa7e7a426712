# Slow devices at 85 C, attempt 1: cascoded signal mirror and 4 uA tail

For psrr_10k and undershoot at ss_hot_1v5 (signoff/hot.toml). Commits 6f7b52a and 9530e97, withdrawn in a2cf628.

## Change

- Signal mirror cascoded on both sides: xmp3c and xmp4c (32 µm by 0.45 µm), gate vc from a 1 µm by 1 µm diode fed with a tenth of IB (through xmcp, xmcd, xmcbn) and an eighth of the adaptive sinks' current (xmcba).
- Input pair 56 µm (was 140 µm), so that its VSG lifts the tail over x at ss devices and 85 C.
- Fixed tail 4 µA (xmpt 20 µm), xmn2 36 µm and xmn1 96 µm, adaptive tail source xmpta 60 µm, Cc 1.35 pF.
- Drawn and extracted; ota and comp SIGNOFF PASS, `make rules` and `make antenna` clean.

## Runs and figures

`signoff sim` of the benches on every leaf block extracted, no mismatch unless named:

| Row | Corner | Figure | Limit |
|---|---|---|---|
| psrr_10k | ss_hot_1v5 | 44.33 dB | 40 dB or more |
| undershoot | ss_hot_1v5 | 138.25 mV | 150 mV or less |
| inner_loop_margin | fast | 52.8 deg | 45 deg or more |

The sign-off in CI on that tree failed:

| Row | Where | Figure | Limit |
|---|---|---|---|
| vin_trip_fall_margin | tt, 1.8 V, mismatch sample 13 (5 of 180 values outside) | -0.428 V | 0 V or more |
| vin_arrival_pg | slow, 5.05 mA | 0.037 us | 0 us |
| model_undershoot | tt | no value: the model bench's operating point failed | 20 mV or less |
| wake_light_overshoot | tt, 0.1 mA | no value: the transient's operating point failed | 60 mV or less |

## Why it failed

The 32 µm by 1 µm mirror carries 15 µA at 5 mA beside a pair of 5 µA, so its threshold mismatch, times its gm over the pair's, set most of the offset: over 30 samples at tt and 1.8 V VOUT at 5 mA spread 5.7 mV at one sigma (3.6 mV with the 140 µm pair), and sample 13 sat at 1.1776 V, 1.6 mV inside 2 %, so VOUT left the band as soon as VIN began to fall. At slow, 1.33 V and 5 mA the cascode was in triode with x at 1.06 V, and as VIN fell at 0.15 V/us VOUT left 2 % at 1.319 V while VIN_OK fell at 1.313 V.

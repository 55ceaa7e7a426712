# Slow devices at 85 C, attempt 2: a larger signal mirror

For psrr_10k and undershoot at ss_hot_1v5. Scratch copies of the OTA's schematic on the tree of 9530e97, never committed.

## Change

Attempt 1 with the signal mirror 96 µm by 1.5 µm (xmp3, xmp4), its cascodes 96 µm by 0.45 µm and the cascode diode xmcb 3 µm wide, so that the mirror's gm times its threshold mismatch falls and x keeps more headroom.

## Runs and figures

`signoff sim` with the OTA from its schematic and every other block extracted:

| Row | Where | Figure | Limit |
|---|---|---|---|
| psrr_10k | ss_hot_1v5 | 45.1 dB | 40 dB or more |
| undershoot | ss_hot_1v5 | 136.8 mV | 150 mV or less |
| VOUT at 5 mA, one sigma over 18 samples (dc bench, tt, 1.8 V) | | 2.83 mV | (5.7 mV in attempt 1) |
| inner_loop_margin | ss_bcs (crossings.toml) | 44.2 deg | 45 deg or more |
| inner_loop_margin | fast | 44.8 deg | 45 deg or more |
| vin_arrival_pg | slow, 5.05 mA | 0.025 us | 0 us |

## Why it failed

The mirror's gate area, four and a half times that of attempt 1, lowers the pd pole into the Cc loop, and the inner loop margin falls under its row. In vin_arrival at slow VOUT drooped as VIN fell and left 2 % at 1.317 V of VIN, before VIN_OK fell at 1.313 V: the 56 µm pair's gm at 5 mA is about a quarter below the 140 µm pair's, so the loop follows a falling VIN less closely near dropout.

# Slow devices at 85 C, attempt 3: a mid-sized mirror, CC lifted, and a lead on the VIN comparator

For psrr_10k and undershoot at ss_hot_1v5. Drawn and extracted in a separate worktree on the tree of 9530e97, never committed.

## Change

- Signal mirror 48 µm by 1.5 µm in eight units of 12 µm (common centroid), cascodes 64 µm by 0.45 µm, cascode diode xmcb 2 µm wide.
- xmnc 6 µm long (was 4 µm), which lifts CC by about 0.08 V at slow and 5 mA so that the adaptive sinks' drain voltages come closer.
- A 54 fF cap_cmim (6 µm square) from the supply monitor's tap to VIN, so that the comparator's input leads a falling VIN.
- bindr_ota 24,894 µm² (22,000 µm² in the floorplan) and bindr_monitor 13,452 µm², both SIGNOFF PASS in their own configurations (DRC, LVS, extraction, their rows and the monitor's planted fault), `make rules` and `make antenna` clean.

## Runs and figures

`signoff sim` on every leaf block extracted, no mismatch:

| Row | Where | Figure | Limit |
|---|---|---|---|
| psrr_10k | ss_hot_1v5 | 42.99 dB | 40 dB or more |
| undershoot | ss_hot_1v5 | 142.04 mV | 150 mV or less |
| wake_time | ss_hot_1v5, EN 2 ns after a CLK edge | 4.899 us | 5 us or less |
| iq | tt | 218.28 uA | 220 uA or less |
| inner_loop_margin | fast, the two heaviest of nine loads | 44.6 and 43.8 deg | 45 deg or more |
| inner_loop_margin | tt, slow, eighth load | 46.3 and 48.4 deg | 45 deg or more |
| vin_arrival_pg | every locked corner, 0 and 5.05 mA | 0 us | 0 us |

Before the cascode diode was narrowed from 3 to 2 µm, the schematic of the same OTA gave 39.5 dB at ss_hot_1v5, where xmp4 left saturation. In vin_arrival at slow and 5 mA VOUT left 2 % at 1.3174 V of VIN and VIN_OK fell at 1.3189 V, 1.6 mV of margin: against the tap's wiring the capacitor moved VIN_OK by 5.5 mV only, where the schematic monitor gave 43 mV. At 0.3 V/us and tt, PG stayed high for 0.103 us with VOUT outside 2 %.

## Why it failed

The inner loop margin falls under its row at fast and 5 mA, from the larger gate area at pd, as in attempt 2. The lead capacitor also lets a fast dip of VIN reach the comparator's input whole for about 0.1 us; no run measured the smallest dip inside the supply range that trips it.

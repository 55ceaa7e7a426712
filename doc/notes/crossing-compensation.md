# Compensation at the crossings

After the OTA's bus was trimmed (coupling from OUT to FB 60 to 7.5 fF) and the loop bench visited nine loads, two crossings missed a row on the extracted blocks, with the locked corners met:

| Row | Crossing | Figure | Cause |
|---|---|---|---|
| inner_loop_margin | ss_bcs, 1 to 2 mA | 44.2 deg | the removed coupling acted as a Miller capacitor on xmp2, and ss devices with bcs passives put the Cc loop's crossing (18 to 20 MHz) closest to the mirror and gate poles |
| undershoot | ff_wcs | 157.8 mV | wcs rppd lowers the bias cell's current by about 17 %, and the hot ff devices' gm falls with it, so the outer loop crosses at 1.31 MHz at 0.1 mA against 1.94 MHz at fast |

Budget. The Cc loop crosses near Cc G2 / (2 pi C_x C_L), and its phase comes back through the zero of R_z and C_x. At ss_bcs (C_x 1.35 pF) the zero of the 4 kohm resistor sits at 29 MHz, above the crossing, so it returns only atan(20/29) = 35 deg. The undershoot starts from the pass current at 0.1 mA plus the minimum-current sink, which sets the gate pole and G2 at the start of the ramp. Cc itself carries the first part of the answer, so a smaller Cc speeds the outer loop but loses more than it gains.

Trials, each run with `signoff sim signoff/crossings.toml` on the extracted blocks, no mismatch:

| Trial | undershoot ff_wcs | undershoot slow | inner margin ss_bcs | phase margin fast |
|---|---|---|---|---|
| as it was (Cc 1.5 pF, R_z 4 kohm, sink 100 uA) | 157.8 mV | 129.1 mV | 44.2 deg | 52.3 deg |
| Cc 1.3 pF | 172.2 mV | 140.6 mV | 48.6 deg | 45.4 deg |
| Cc 1.3 pF, R_z 5 kohm | 171.6 mV | 140.1 mV | not converged | |
| R_z 6 kohm | 156.7 mV | | 46.4 deg | 52.8 deg |
| R_z 6 kohm, sink 125 uA | 150.0 mV | 124.3 mV | 46.5 deg | 55.8 deg |
| R_z 6 kohm, Cc 1.65 pF | 147.9 mV | 121.4 mV | 42.5 deg | 57.4 deg |
| R_z 6 kohm, Cc 1.55 pF, sink 125 uA | 147.3 mV | | 45.3 deg | 57.2 deg |
| R_z 6 kohm, sink 138 uA | 146.8 mV | | 46.6 deg | 57.0 deg |

The last one is built: R_z of 6 kohm (its zero near 18 MHz) and a sixth sink instance of 13 unit fingers, 138 uA in all. The sink costs quiescent current: 211.5 uA at tt against 167.9 uA with 100 uA (`signoff sim signoff/bindr.toml quiescent --corner tt`), inside the 220 uA limit. The trial with Cc 1.55 pF and a 125 uA sink would have kept 20 uA more of that margin, but with 45.3 deg of inner margin at ss_bcs.

# Compensation after the compact OTA

With the compact OTA drawn, the inner (Cc) loop misses its 45 degree limit at the crossing ss_bcs, and every other loop and load-step row is met. The figures below are from `signoff sim` on the extracted blocks at commit e1803ad, one corner a run, without mismatch, the phase margins being the lowest over the loop bench's nine loads:

| Corner | Inner margin | at | Phase margin | Undershoot |
|---|---|---|---|---|
| ss_bcs | 44.94 deg | 2 mA | 61.36 deg | |
| fast | 46.83 deg | 3 to 5 mA | 58.15 deg | |
| tt | 47.75 deg | | 60.99 deg | |
| slow | 48.74 deg | | 64.08 deg | |
| ff_wcs | | | | 139.00 mV |

The loop runs are `signoff sim signoff/crossings.toml loop --corner ss_bcs,fast,tt,slow -j 2`, and the load step is `signoff sim signoff/crossings.toml load_step --corner ff_wcs -j 2`. The OTA's lighter OUT and CC (90 and 132 fF against 196 and 211 fF) cut the undershoot at ff_wcs from 148.49 to 139.00 mV, so the load step now has 11 mV in hand.

## Budget at ss_bcs, 2 mA

The operating point was read from the loop bench's deck at 2 mA (ss devices, bcs passives, 1.5 V, −40 C):

| Device or node | Current | gm | Note |
|---|---|---|---|
| driver, xmdrv | 281 µA | 6.28 mS | about 3.0 mS with its degeneration |
| driver's diode, xmdio | 282 µA | 3.18 mS | |
| pass device | 2.15 mA | 24.2 mS | N = 7.6, so G2 is about 22.5 mS |
| signal mirror, xmp3 and xmp4 | 9.9 µA | 128 µS each | |
| cascode, xmn3 | 18.9 µA | 516 µS | 1.9 kΩ into CC |
| input pair, each side | 4.5 µA | 115 µS | |
| x, output conductance | | 0.56 µS | xmp4, xmp2, xmna2, xmn2, so R_x is 1.8 MΩ |

| Node | Capacitance | Parts |
|---|---|---|
| x, besides C_x | about 0.6 pF | wiring 150 fF (OTA 90, driver 60), driver's gates 372 fF, drains |
| CC, besides Cc | about 0.2 pF | wiring 139 fF (OTA 132, compensation 7), xmn3's source |
| pd | about 0.22 pF | wiring 58 fF, gates of xmp3 and xmp4 158 fF |
| GATE | about 2.05 pF | wiring 733 fF, pass gates 1.17 pF, diode 145 fF |
| VOUT | 90 pF | bcs |

With bcs passives Cc and C_x are 1.35 pF and R_z is 5.44 kΩ. The inner loop's singularities then sit as follows:

| Singularity | Expression | Place |
|---|---|---|
| output pole | 1 / (2π R_out C_L), R_out about 2.7 kΩ | 0.66 MHz, an integrator at the crossing |
| x pole | 1 / (2π R_x (C_x + C_px)) | 45 kHz, an integrator at the crossing |
| zero of R_z and C_x | 1 / (2π R_z C_x) | 21.4 MHz |
| R_z against the parasitic at x | (C_x + C_px) / (2π R_z C_x C_px) | 70 MHz |
| current buffer at CC | gm_n3 / (2π (Cc + C_pc)) | 53 MHz |
| mirror at pd | gm_p3 / (2π C_pd) | 93 MHz |
| gate | gm_dio / (2π C_gate) | 250 MHz |

Above both integrators the loop gain is about Cc G2 |Z_x| / C_L, where Z_x is R_z plus C_x in parallel with C_px. The FB path adds a second injection beside Cc: VOUT reaches the pair through the divider (about 26 kΩ at FB with 0.2 pF, a pole near 30 MHz), and gm β is 48 µS against the 195 µS of Cc at 23 MHz, nearly in quadrature. A hand model of these terms crosses at 35 MHz with about 55 degrees. The simulated loop crosses at 23.3 MHz with 44.9 degrees, so about a third of the gain and 10 degrees of phase at the crossing lie in terms that the hand model leaves out. Those terms were not taken apart one by one, and the sizes were chosen from the simulated sensitivities below.

## Sensitivities

Each size was changed alone on a copy of the loop and load-step decks that signoff wrote at commit e1803ad, with the compensation's cap_cmim sides and R_z's length as parameters, at the worst load (2 mA) for the margin and at ff_wcs for the undershoot. The copy gives the bench's own figures for the sizes as drawn (44.94 deg and 139.00 mV).

| Change | Inner margin, ss_bcs, 2 mA | Crossing | Undershoot, ff_wcs | Zero at slow, scaled from comp_values |
|---|---|---|---|---|
| none | 44.94 deg | 23.34 MHz | 139.00 mV | 14.67 MHz |
| C_x +7.1 % (side 32.7 µm) | 46.79 deg | 23.18 MHz | 145.70 mV | 13.7 MHz |
| Cc −6.8 % (side 30.5 µm) | 47.81 deg | 22.55 MHz | 144.78 mV | 14.67 MHz |
| R_z +10 % (23.1 to 25.4 µm) | 44.53 deg | 24.03 MHz | 138.66 mV | 13.3 MHz |
| Cc and C_x +7.1 % | 43.94 deg | 23.91 MHz | | 13.7 MHz |
| Cc −3.8 % (side 31.0 µm) | 46.49 deg | 22.92 MHz | 142.09 mV | 14.67 MHz |
| Cc −5.6 % (side 30.7 µm) | 47.28 deg | 22.70 MHz | 143.68 mV | 14.67 MHz |

C_x buys its margin by lowering the zero rather than the crossing, and costs 3.6 mV of undershoot a degree, while it also moves the comp_zero row toward its 13 MHz floor. Cc lowers the crossing and raises the current buffer's pole together, and costs 2.0 mV a degree with the zero unmoved. R_z is past its best: a longer resistor raises the gain above the zero faster than it adds phase, and the row would reach 13 MHz at slow near 6.8 kΩ anyway. Scaling Cc and C_x together loses margin, because C_px stays.

Cc is therefore the size to move. A smaller Cc also speeds the outer loop, which costs outer phase margin at fast (58.15 degrees now) and leaves psrr at 1 MHz with slightly more loop gain.

## Attempt 1: Cc 1.42 pF

Cc became a 30.8 µm square of cap_cmim (1.42 pF at tt, 5 % under the 1.5 pF before), in cells/bindr_comp.sp and in draw_comp alike, with C_x and R_z unchanged. The size lies between the two Cc trials above, so that the inner margin at ss_bcs and the undershoot at ff_wcs keep about the same share of their limits. Runs at commit e2fa229: `signoff sim signoff/crossings.toml loop --corner ss_bcs,fast,tt,slow -j 2` and `signoff sim signoff/crossings.toml load_step --corner ff_wcs -j 2`.

| Corner | Inner margin, before | Inner margin, after | Phase margin, before | Phase margin, after |
|---|---|---|---|---|
| ss_bcs | 44.94 deg | 47.03 deg | 61.36 deg | 59.22 deg |
| fast | 46.83 deg | 48.91 deg | 58.15 deg | 55.97 deg |
| tt | 47.75 deg | 49.93 deg | 60.99 deg | 58.83 deg |
| slow | 48.74 deg | 50.95 deg | 64.08 deg | 61.95 deg |

The undershoot at ff_wcs rose from 139.00 to 143.16 mV, against the 150 mV limit. The inner margin is still lowest at ss_bcs and 2 mA, now 2.0 degrees above its limit, and the outer phase margin lost about 2.2 degrees at every corner, as the faster outer loop predicts. `signoff run signoff/comp.toml -j 1` at the same commit ends SIGNOFF PASS: Cc reads 1.430, 1.572 and 1.288 pF at tt, slow and fast, and the zero is unchanged at 17.56, 14.67 and 21.40 MHz. Supply rejection at 5 mA barely moves: `signoff sim signoff/bindr.toml psrr --corner tt,fast -j 2` gives 47.10 and 25.79 dB at tt and 48.00 and 26.86 dB at fast (10 kHz and 1 MHz) at 6114860, which adds only the remade fault patch to e2fa229, against 47.10 and 25.73 dB and 48.00 and 26.80 dB at e1803ad. The planted fault cc_to_x was made again for the new line of the schematic, and with it applied to a copy at e2fa229 the compensation cell still passes DRC and LVS, and the function bench at tt reads 45.1 % (`signoff sim signoff/bindr.toml function --corner tt`).

The other corners and crossings were run at ba9bb22, whose circuit and drawing are those of e2fa229 (`signoff sim signoff/crossings.toml load_step --corner tt,slow,fast,ss_bcs,ff_hot_1v5,ss_cold_1v8 -j 2` and `signoff sim signoff/crossings.toml loop --corner ff_wcs,ff_hot_1v5,ss_cold_1v8 -j 2`), and every row is met:

| Corner | Undershoot | Inner margin | Phase margin |
|---|---|---|---|
| tt | 115.25 mV | | |
| slow | 119.28 mV | | |
| fast | 110.40 mV | | |
| ss_bcs | 90.03 mV | | |
| ff_wcs | | 52.36 deg | 58.50 deg |
| ff_hot_1v5 | 116.50 mV | 52.00 deg | 57.03 deg |
| ss_cold_1v8 | 108.83 mV | 49.13 deg | 60.48 deg |

At 757d10b, whose circuit is that of e2fa229, `signoff sim signoff/crossings.toml wake --corner ss_bcs,fast --samples 0 -j 2` gives a wake time of 4.80 µs at ss_bcs and 4.60 µs at fast, with every overshoot under 2 mV. The wake time at ss_bcs is 4.80 µs at e1803ad as well, so it is not moved by Cc. `signoff sim signoff/bindr.toml function --corner tt` gives 0.45 %.

The model bench then stopped at fast, where the fit of the supply path no longer found a pole in its band (doc/notes/model-supply-pole.md). That was mended in the fit, not in the circuit.

The first attempt met every row, so no second one was made.

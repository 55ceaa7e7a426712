# Nominal VOUT over loads, supplies and corners (review finding N3)

The plan holds the nominal VOUT (no mismatch) within 10 mV of 1.200 V over 0 to 5 mA, VIN 1.5 and 1.8 V and the three locked corners. `signoff sim signoff/bindr.toml dc --samples 0 --at vdd=1.5,1.8` at commit 0af58cb (extracted blocks) gave 1.2125 V at fast, 1.5 V, no load, and 1.1892 V at slow, 1.5 V, 5 mA: 12.5 mV beyond the budget at one end and 10.8 mV at the other, a spread of 23.3 mV against the 20 mV that the budget leaves.

## Where the spread comes from

Operating points of the same cases, read with ngspice's op on the schematic (equal to the extracted run to 0.1 mV in dc). The divider gives FB = 5/12 of VOUT, so 1 mV at the input is 2.4 mV at VOUT, and at no load the pair runs on its 2 uA tail, gm1 = 34 to 38 uS, so 1 mV at the input is 36 nA of imbalance.

Two parts, both largest at fast:

1. A static offset at light load: +5.2 mV at the input at fast, +2.4 mV at tt, +0.4 mV at slow. KCL at CC and x gives I(xmp1) - I(xmp2) = S1 - B - S2, with S1 and S2 the sinks on the CC and x sides and B the standing bleed (2.5 IB, 13 uA at fast). The bleed comes through two mirrors whose outputs sit far from their diodes' VDS: xmnbb at 0.41 V against the diode xmnb at 0.76 V, and xmpbs at a VSD of 0.56 V against 1.09 V on its diode xmpbd, which runs in strong inversion (12u/8u at IB). With gds of 0.11 and 0.13 uS they take 0.16 uA out of the bleed at fast, 4.4 mV at the input; xmn1 (CC at 0.48 V against nb at 0.76 V) and xmn2 and the mirror's VSD add the rest. The error is a fixed current, so it shrinks as the adaptive bias raises gm1: 2.5 mV of VOUT of the 0 to 0.5 mA step is this offset falling, with x moving only 0.09 V.
2. Finite gain at high load: from 0.5 to 5 mA x rises 0.28 to 0.36 V. At 5 mA xmp2 has a VSD of 0.20 to 0.22 V at every corner (tail at 0.97 to 1.22 V, x at 0.75 to 1.0 V) and its gds, 1.9 uS at fast and 0.72 uS at slow, is 73 % and 57 % of the conductance at x, so A1 = gm1/g_x is 63 at fast and 122 at slow.

## Budget

- Static offset: at most 2 mV at the input at fast (4.8 mV of VOUT), so the bleed chain may lose at most 70 nA: its mirrors' VDS errors must roughly halve.
- Gain at 5 mA: xmp2's gds at most about 1 uS at fast, so that 0 to 5 mA costs at most 12 mV of VOUT at fast and 10 mV at slow.
- Unchanged: the tail source keeps 0.25 V at slow (tail at most 1.25 V at 1.5 V), and the pair's gate capacitance on FB (29 kohm of divider) keeps its pole far above the 1.2 MHz crossover.

## Trials (op at six cases, 0, 0.5 and 5 mA, schematic)

| trial | change | lowest | highest | worst from 1.200 V |
|---|---|---|---|---|
| t0 | none | 1.1892 | 1.2125 | 12.5 mV |
| t1 | xmnc 4 to 8 um long, CC up 0.15 to 0.2 V | 1.1922 | 1.2174 | 17.4 mV |
| t2 | pair 0.6 to 1 um long | 1.1917 | 1.2125 | 12.5 mV |
| t3 | xmpbd and xmpbs four times wider (48u and 120u, 8 um long) | 1.1889 | 1.2079 | 11.1 mV |
| t4 | t2 and t3 | 1.1913 | 1.2078 | 8.7 mV |
| t5 | t2, and xmpbd and xmpbs twice as wide (24u and 60u) | 1.1914 | 1.2094 | 9.4 mV |

t1 lifts every offset by 3 to 5 mV of VOUT, most at fast, and is dropped. t3 lowers xmpbd's VSG from 1.09 V, so pb rises toward nb and the bleed's VSD toward its diode's: the offset at fast falls by 4.6 mV of VOUT. t2 raises xmp2's output resistance at 5 mA: 0 to 5 mA costs 14.7 mV at fast (17.0 before) and 10.9 mV at slow (11.8).

## What the wake bench said

t4 failed the wake bench on the extracted blocks (`signoff sim signoff/bindr.toml wake --samples 0`): 220 mV of overshoot at tt and 5 mA, 230 mV at slow, where it had been under 0.1 mV. pb carries the gates of xmpbd and xmpbs, 1344 um2 of gate at 8 um length (about 6.7 pF) in t4 against 336 um2 before, and IB of 2.8 to 5 uA pulls it down from VIN only after nb has passed the NMOS threshold. Until the bleed is on, the CC side lacks 2.5 IB against a 2 uA tail and the loop regulates far above 1.2 V. Twice as wide (t5) still gave 18 and 24 mV at tt and slow at 5 mA, and 280 to 310 mV at light load.

Waveforms of the wake bench at slow and no load showed the same mechanism in the design before this change: the OTA's bias chain (nb, 11 pF of long sink gates charged by IB, then pb) is still starting when RELEASE rises, four clock cycles after EN_OTA. That is the cause of review finding N1 (doc/notes/wake-light-load.md). The sequencer now raises EN_OTA two cycles after EN_BIAS instead of ten, which gives the OTA's bias 1.2 us before RELEASE, and with it t5 passes the wake bench at every locked corner (below).

## Built

t5 with EN_OTA at count 2: xmpbd 24u/8u, xmpbs 60u/8u, the pair 140u/1u, and OTA_COUNT = 2 in rtl/bindr_seq.sv. The drawn OTA keeps its area (63425 um2, set by the soft-start capacitor) and passes DRC and LVS (`signoff run signoff/ota.toml`, this change); ota_gain rose from 35.1 to 41.0 dB. The longer pair needs more VSG: at slow and 5 mA the tail sits at 1.257 V, which leaves the tail source 0.24 V (schematic op), 7 mV under the 0.25 V of the budget above; xmp2 keeps 0.26 V of VSD there and its gds fell from 0.72 to 0.25 uS. psrr_10k at slow is 44.6 dB, as before.

Nominal VOUT on the extracted blocks (`signoff sim signoff/bindr.toml dc --samples 0 --at vdd=1.5,1.8`, this change): 1.1914 V (slow, 1.5 V, 5 mA) to 1.2094 V (fast, 1.5 V, no load), 9.4 mV from 1.200 V at worst, inside the 10 mV budget with 0.6 mV to spare.

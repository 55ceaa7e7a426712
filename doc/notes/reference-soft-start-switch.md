# Reference loaded through the soft-start resistor

While RELEASE is low the clamp xmss holds refs at VSS, so that the soft start begins from 0 V. The 100 kΩ soft-start resistor then ran from REF straight into that clamp, in power-down and between EN_OTA and RELEASE. With the bench's 0.5 V reference behind 10 kΩ, the power_down bench (its new print of the current from VREF's source, at commit 32e581c) gave 4.57 µA at tt, 4.23 µA at slow and 4.96 µA at fast, and the pin sat at 0.450 V at fast. That loads a shared reference by 2.5 times the whole regulator's power-down limit.

Fix: xmsw, an sg13_hv_nmos of 20 µm by 0.45 µm in two fingers, stands in series between REF and the resistor with its gate on REL, so it is open until release. The clamp stays, and refs still starts from 0 V. An NMOS alone serves because the node sits at 0.5 V and REL at VIN, which leaves 1 V of gate drive at the lowest supply. The node between the switch and the resistor is refsw.

On-resistance with both sides at 0.5 V and the gate at the corner's VIN (a deck of the switch alone, outside the project):

| Corner | On-resistance | Share of 100 kΩ |
|---|---|---|
| tt, 1.65 V, 27 C | 332 Ω | 0.3 % |
| slow, 1.5 V, −40 C | 812 Ω | 0.8 % |
| fast, 1.8 V, 85 C | 242 Ω | 0.2 % |
| ff, 1.5 V, 85 C | 464 Ω | 0.5 % |
| ss, 1.8 V, −40 C | 230 Ω | 0.2 % |

Soft-start time constant, taken as the time for refs to reach 63.2 % of a stiff 0.5 V after release, from the schematic's resistor, capacitor and clamp with and without the switch (a deck outside the project):

| Corner | Without the switch | With the switch |
|---|---|---|
| tt | 379 ns | 386 ns |
| slow | 454 ns | 463 ns |
| fast | 310 ns | 316 ns |
| ss_bcs | 304 ns | 311 ns |

The time constant grows by 1.8 to 2.4 %. The on-resistance accounts for 0.2 to 0.8 % of it and the resistor's own capacitance, which now starts from 0 V instead of lying between REF and 0 V, for the rest. The budget of the note "Wake overshoot at ss devices with bcs passives" holds, because the time constant must not shrink (overshoot at ss_bcs) and may grow by up to 1.59 times (settling at slow).

Results on the extracted blocks at commit 6f24195 (`signoff sim signoff/bindr.toml`, no mismatch):

| Figure | Bench, corner | Before (32e581c) | After |
|---|---|---|---|
| reference current in power-down | power_down, tt | 4.57 µA | 0.39 pA |
| | power_down, slow | 4.23 µA | 1.0 fA |
| | power_down, fast | 4.96 µA | 101 pA |
| VIN current in power-down | power_down, fast | 0.285 µA | 0.285 µA |
| wake_time, 5 mA | wake, slow and fast | 4.20 µs | 4.20 µs |
| VOUT within 2 %, after EN | wake, slow | 3.854 µs | 3.858 µs |
| wake_overshoot, 5 mA | wake, slow | 0.024 mV | 0.025 mV |
| wake_light_overshoot, 0 and 0.1 mA | wake, slow and fast | 1.43 mV | 0.83 mV |

Between EN_OTA and RELEASE, the wake bench's deck at fast, run by hand with the reference source's current saved, gave an average of 4.96 µA from 1.6 to 2.5 µs after the start before the change and 0.10 nA (0.36 nA at most) after it. EN_OTA rose at 1.40 µs and RELEASE at 2.60 µs. The other corners were not run for this interval.

The row reference_current_pd in signoff/bindr.toml bounds the power-down figure at 0.1 µA at every corner.

## Switch narrowed to 4 µm

With the supply monitor in the top, the vcore_sag bench at fast stopped with timestep too small at the reference pin at 62 µs, where VCORE returns from its dip and RELEASE rises (`signoff sim` at commit 02586ea). The 20 µm switch's channel charge, about 45 fC for a 1 V swing of its gate, kicks a node of a few femtofarads behind the bench's 10 kΩ. A copy of the run with the switch at 4 µm in one finger ran through (pg_outside 0, overshoot 0.056 mV). The switch is now 4 µm by 0.45 µm, about 4 kΩ at slow, 4 % of the soft-start resistor, and the reference carries 2 pF in the benches (doc/notes/operating-point-fallback.md). The soft start stays inside the budget above, since 4 % is well under the 1.59 times it may grow.

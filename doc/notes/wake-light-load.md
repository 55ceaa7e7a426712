# Wake-up with little or no load

With the wake bench's load set to 0 or 0.1 mA, VOUT peaks at 1.80 V at the fast corner and at 1.37 V at tt before it settles (found by the independent review of the OTA and driver redesign, finding N1). At 5 mA the wake is clean at every corner and over 30 samples at fast.

The cause first assumed, and the three attempts below, was the slew of x at light load. x starts at VSS and must climb to the driver's threshold while the soft start ramps the reference, and it climbs at the tail current (about 2 uA into 2.5 pF). By the time the pass device conducts, the reference has nearly finished its ramp, so VOUT rises at several volts per microsecond. When VOUT passes 1.2 V, Cc can take only the mirror's standing current of about 2 uA away from x, so x falls far too slowly. The first cut carried 19 uA in its mirror and did not show the effect.

Three attempts were simulated on the schematic, each with the wake bench at no load:

| Attempt | tt | fast | slow |
|---|---|---|---|
| x held at a diode just under the driver's threshold during the clamp, so it starts near conduction | 446 mV | 590 mV | 300 mV |
| an NMOS pull-down on x with its gate on the CC node, with wider sinks and a lower cascode gate | 53 mV | 135 mV | 242 mV |
| an x pull-down driven by a detector of a starved mirror (PMOS copy of the mirror against a small sink, then an inverter) | 432 mV | 590 mV | 282 mV |

The CC-gated pull-down helps most, because it acts as soon as Cc pushes the CC node up, but its threshold is the NMOS threshold less the CC level, which is 0.25 V at fast and 0.58 V at slow. None of the three is kept, and the drawn OTA is the version without them. The row wake_light_overshoot stays on the pending list. A fix needs a pull-down whose threshold tracks the CC node's own level, or a larger standing mirror current paid for with a larger input pair.

## Cause found, and fix (fourth attempt)

Waveforms of the OTA's internal nodes in the wake bench at slow and no load (nb, pb, pd, CC, x, tail, refs, written out with wrdata from the bench's deck) showed a different cause. The OTA's bias chain was still starting when RELEASE rose: nb, which carries 11 pF of long sink gates and is charged by IB alone, stood at 0.36 V of its 0.85 V at RELEASE, and pb, which pulls the standing bleed on, stayed at VIN until nb passed the NMOS threshold 0.6 us later. Without the bleed the CC side lacks 2.5 IB against a 2 uA tail, so the OTA regulates far above 1.2 V until pb settles, and with no load nothing pulls VOUT back. At 5 mA the load does. The sequencer raised EN_OTA only four clock cycles (0.4 us) before RELEASE.

Fix: EN_OTA two cycles after EN_BIAS instead of ten (OTA_COUNT = 2 in rtl/bindr_seq.sv), so the OTA's bias has 1.2 us before RELEASE; the bias cell itself starts in 0.21 us or less (bias_startup). On the schematic with EN_OTA at count 3 the overshoot at no load and 0.1 mA fell to 0.2 to 1.6 mV at tt, slow and fast (587 mV at fast before). On the extracted blocks with the OTA of doc/notes/load-regulation.md and count 2 (`signoff sim signoff/bindr.toml wake --samples 0`), at most 1.58 mV at tt, slow and fast. At slow pb still settles about 0.9 us after RELEASE, so the margin is in the soft start's ramp, not in a settled bias; the crossings run covers ss devices with bcs passives.

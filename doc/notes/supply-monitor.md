# Supply monitor of both rails

The power-on reset's cell becomes bindr_monitor, the supply monitor of both rails, and moves into bindr_core. It makes every supply decision of the macro in one place: VCORE through the power-on reset, VIN through a comparator that trips by ratio. The sequencer learns of both, and the level shifters are forced off only by the power-on reset.

## Ports

| Port | Domain | Function |
|---|---|---|
| VIN, VSS | | supply of the comparator, the divider and the shifters' reset |
| VCORE | | supply of the power-on reset and of the VIN_OK output |
| VREF | 0.5 V | reference pin, a gate load only |
| IB | VIN | bias sink from bindr_bias (IB_MON, 1 µA), present while EN_BIAS is high |
| EN | VIN | bias_on, from the EN_BIAS shifter |
| POR_N | VCORE | power-on reset, to the sequencer's asynchronous clear |
| VIN_OK | VCORE | high while VIN is present, to the sequencer |
| RST | VIN | high while POR_N is low, forces the three shifters' outputs low |

The top cell bindr gains the ports POR_N and VIN_OK after RELEASE. The benches no longer place bindr_por beside the sequencer.

## VIN comparator

A divider of 29 rhigh units (1 µm by 40 µm, about 54 kΩ each, 1.57 MΩ in all) reads VIN. The tap sits 10 units above VSS. While VIN is read as present, an hv PMOS (4 µm by 0.4 µm, source on VIN) shorts the top unit, so the tap moves from 10/29 to 10/28 of VIN. Against the 0.5 V reference the rising trip is 0.5 × 29/10 = 1.450 V and the falling trip 0.5 × 28/10 = 1.400 V. Both are ratios of like resistors, so they hold over process, temperature and the passives' corners. An hv NMOS at the bottom (4 µm by 0.45 µm, gate on EN) opens the divider in power-down. Its on-resistance (about 1.5 kΩ at slow) is 0.3 % of the lower leg, which moves both trips by about 3 mV.

The comparator is an hv PMOS pair (20 µm by 1 µm each, in their own well tied to the tail) on a 1 µA tail, loaded by an hv NMOS mirror (4 µm by 4 µm), then an hv NMOS common source (8 µm by 4 µm, twice the mirror, so it matches the mirror's current density and the first stage has no systematic offset) on a 1 µA hv PMOS source, then two hv inverters. The first inverter's output (ok) drives the hysteresis switch through the second. The bias diode takes IB_MON from the bias cell, a fifth unit finger beside the core's NMOS (2 µm by 2 µm), about 1 µA.

Off states:
- EN low pulls the bias diode's gate and the second stage's output to VIN, so ok is low.
- A long hv PMOS (0.5 µm by 110 µm, about 70 nA) holds the second stage's output high while the bias is missing, which happens at low VIN. The comparator then reads not present.
- With VIN absent nothing drives ok, and it stays at VSS.

## Into VCORE

ok drives the gate of an hv NMOS (1 µm by 0.45 µm) whose drain is a VCORE node held up by a long lv PMOS (0.15 µm by 20 µm, gate on VSS). An lv inverter on VCORE gives VIN_OK. VIN present pulls the node low, so VIN_OK is high. An absent VIN leaves the gate at VSS, and VIN_OK reads not present.

## Power-on reset and the shifters' reset

The power-on reset is unchanged (doc/notes/por-detector.md). Its falling trip on VCORE is 0.47, 0.60 and 0.73 V at fast, tt and slow.

RST is POR_N inverted in the VIN domain: an hv NMOS (4 µm by 0.45 µm) with its gate on POR_N against a long hv PMOS pull-up (0.5 µm by 110 µm, about 70 nA) and 150 fF to VIN, which hold RST up while VIN ramps with VCORE at 0 V. These were the three shifters' own detectors, now one. While POR_N is high it equals VCORE, so this inverter is another VCORE threshold. It must lie below the power-on reset's falling trip at every corner, so that no sag drops the enables without clearing the sequencer (G12). A DC sweep of its gate gives 0.37, 0.49 and 0.62 V at fast, tt and slow, 0.10 to 0.11 V below the falling trip.

| Corner | Power-on reset falls at | RST rises at | Margin |
|---|---|---|---|
| fast | 0.47 V | 0.37 V | 0.10 V |
| tt | 0.60 V | 0.49 V | 0.11 V |
| slow | 0.73 V | 0.62 V | 0.11 V |

The G12 case (VCORE sagging to 0.65 V for 20 µs at tt) then leaves POR_N and RST alone, and the enables and VOUT hold. At slow the same sag clears the sequencer and the shifters together, and the whole sequence runs on return.

## Sequencer

EN_BIAS rises two clock edges after EN as before. The count then holds at zero until VIN_OK has passed a two-flop synchroniser. When the synchronised VIN_OK falls, EN_OTA, RELEASE and PG fall at the next clock edge and the count returns to zero, while EN_BIAS stays high. The comparator's settling (about 0.1 µs after its bias, which itself starts in 0.12 to 0.21 µs) and the synchroniser add about 0.4 µs to the wake time, 4.2 µs before.

## Budgets

| Quantity | Budget | Basis |
|---|---|---|
| rising trip | 1.50 V or less at every corner | the slow corner's VIN |
| falling trip | above the VIN at which VOUT leaves 2 % at 5 mA | that VIN is 1.270, 1.283 and 1.271 V at tt, slow and fast (a 40 µs ramp at 5.03 mA set, extracted blocks, commit 32e581c) |
| trip spread at 3 sigma | 40 mV at VIN | divider: rhigh mismatch 5 %·µm, 0.79 % a unit, 0.20 % on the ratio, 2.9 mV at VIN (one sigma); pair 1.0 mV and mirror 0.9 mV at the input, 3.9 mV at VIN; 14.6 mV at 3 sigma in all |
| VIN current | 5 µA or less with EN high | 1 µA diode, 1 µA tail, 1 µA second stage, 1.1 µA divider at 1.8 V |
| power-down current | nothing added | divider open, bias off; one RST pull-up of 70 nA in place of three detectors |
| wake time | 0.5 µs or less added | bias start, comparator, synchroniser |

A standalone run of the cell with an ideal 1 µA for IB and a VIN ramp of 5 mV/µs gave trips of 1.456 V rising and 1.391 V falling at tt, slow and fast alike (within 1 mV), 4.1 µA from VIN at tt and 4.7 µA at fast, and the tail source 0.16 V from VIN at slow with VIN at 1.40 V.

## Benches

| Bench | Stimulus | Figures |
|---|---|---|
| vin_arrival | sequencer co-simulated, VCORE up and EN high with VIN at 0 V, then VIN from 0 V to its level in 10 µs; later VIN falls to 0 V and returns; 0 and 5 mA | time PG is high with VOUT outside 1.200 V ±2 %, VOUT peak over its settled value after each arrival |
| vin_ramp | sequencer co-simulated, 5 mA, VIN slowly down to 1.2 V and back | both trips, the VIN at which VOUT leaves 2 %, the falling trip's margin over it, PG against VOUT |
| vcore_sag | sequencer co-simulated, VCORE sags to 0.65 V for 20 µs, later dips to 0.3 V for 20 µs; 0 and 5 mA | PG against VOUT, VOUT peak after each return |
| dc | the load plateaus as before, then VIN ramped down to 1.2 V at 5 mA, 30 mismatch samples | the falling trip's margin over the VIN at which VOUT leaves 2 %, at every sample |
| wake | as before | wake_time with the comparator's settling inside it |

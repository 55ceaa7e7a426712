# Supply monitor of both rails

bindr_monitor takes every supply decision of the macro in one place: VCORE through the power-on reset, VIN through a comparator that trips by ratio. It sits in bindr_core, so the top cell bindr has two more outputs, POR_N and VIN_OK. The sequencer learns of both, and the level shifters are forced off only by the power-on reset.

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

## VIN comparator

A divider of 37 rhigh units (1 µm by 31.5 µm, about 45 kΩ each, 1.66 MΩ in all) reads VIN, with the tap 13 units above VSS. While VIN is read as present, an hv PMOS shorts the top unit, so the tap moves from 13/37 to 13/36 of VIN. Against the 0.5 V reference the rising trip is 0.5 × 37/13 = 1.423 V and the falling trip 0.5 × 36/13 = 1.385 V, ratios of like resistors that hold over process, temperature and the passives' corners. An hv NMOS at the foot opens the divider in power-down.

The comparator is a symmetrical OTA: an hv PMOS pair (10 µm by 1 µm each, in their own well tied to the tail) on a 1 µA tail, each side into an hv NMOS diode (4 µm by 4 µm). The output node is pulled down by a copy of the tap side's current and pulled up, through an hv PMOS mirror, by a copy of the reference side's. Two hv inverters follow, and the second one's output drives the hysteresis switch. When the pair has no headroom, at low VIN, neither copy carries current and the output stays low, so the comparator reads not present. A first cut with a common-source second stage biased straight from IB read present from VIN of about 0.9 V, where the bias runs and the pair does not (vin_start bench, 73 µs of false VIN_OK on a 1 ms ramp at slow).

While EN is low the bias diode's gate goes to VIN and the output node to VSS. Nothing else is forced, since every node of the pair and its diodes empties through its own devices.

## VIN window

The trips lie between the lowest supply (1.5 V) and the highest VIN at which VOUT leaves 2 % at 5 mA over 30 samples (1.308 V at slow, dc bench). Both sides must keep about 35 mV at 3 sigma. The first divider (29 units of 40 µm, tap 10 above VSS) tripped at 1.450 and 1.400 V, which kept 18 mV to the supply and 56 mV to the dropout. The unit count and the tap moved the window down, and the shorter units keep the tap's impedance (about 350 kΩ) and the divider's current of the first divider, so the comparator is no slower.

| Term, one sigma at VIN | Budget | Figure |
|---|---|---|
| comparator offset, about 2 mV at the input (pair 1.4 mV, diodes and copies 1.5 mV), times 2.85 | 5.8 mV | |
| divider ratio, 0.20 % (rhigh 5 %·µm, 0.91 % a unit) | 2.8 mV | |
| both, root-sum-square | 6.5 mV | 7.8 to 8.4 mV over 30 samples |

The dc bench reads both trips over 30 samples at each corner, with VIN falling and then rising at 30 mV/µs at 5 mA. The comparator's lag moves each trip outward by about 10 mV at that rate (static trips of 1.423 and 1.385 V, 1.433 and 1.375 V read in dc at tt without mismatch), so the margins below are the ones that a VIN moving at 30 mV/µs sees.

| Corner | Rising trip, mean + 3 sigma | To 1.5 V | Falling trip, mean − 3 sigma | Above 1.308 V |
|---|---|---|---|---|
| tt | 1.459 V | 42 mV | 1.352 V | 44 mV |
| slow | 1.461 V | 39 mV | 1.351 V | 43 mV |
| fast | 1.455 V | 45 mV | 1.352 V | 44 mV |

Over the samples the rising trip lies between 1.414 and 1.452 V, and the falling trip between 1.360 and 1.394 V. VOUT leaves 2 % between 1.269 and 1.308 V. These are from `signoff sim signoff/bindr.toml dc --corner C --samples 30` at tt, slow and fast (both VIN ends alike, since the trips are read after VIN has fallen to 1.5 V), on the tree of the commit that set this divider. The sample sigma is 7.8 to 8.4 mV, below the 10 mV that the first divider showed.

On the monitor alone (monitor_trips bench, 8 mV/µs, no mismatch) the trips are 1.426 and 1.382 V at tt, 1.427 and 1.382 V at slow and 1.424 and 1.380 V at fast. On a VIN fall of 0.6 V/µs VIN_OK falls 155, 187 and 146 ns after VIN passes the falling trip at tt, slow and fast. With 37 units of 40 µm (tap impedance about 460 kΩ) it was 177, 225 and 157 ns, and with the first divider 153, 181 and 142 ns. Note that the lower falling trip alone lets VIN fall a further 15 mV before VIN_OK falls, which on a 0.6 V/µs fall is 25 ns (doc/notes/pg-fast-vin-fall.md).

## Into VCORE

The comparator's output drives the gate of an hv NMOS whose drain is a VCORE node (low) held up by a long lv PMOS. An lv NOR of low and the power-on reset's inverted delay node (dlyb) gives VIN_OK, so VIN_OK is low while POR_N is low. An absent VIN leaves the gate at VSS, and VIN_OK reads not present.

The first cut had an inverter in place of the NOR. With VIN at 0 V and VCORE ramping to 1.08 V in 1 µs (vin_arrival at slow), low starts at 0 V and rises on its 0.3 µA pull-up behind VCORE, so VIN_OK followed VCORE for about 80 ns before POR_N rose. The vin_arrival and supply_order benches print the time with VIN_OK high while VIN is below 1.30 V (vin_ok_early). The level lies under the 1.309 V at which VOUT leaves 2 % at 5 mA in the worst sample, and not at the falling trip, because the comparator lags a VIN fall of 0.15 V/µs by about 0.3 µs and reads absent near 1.34 V at slow. VIN_OK is read against half of VCORE, and no less than a quarter of its nominal level, as the co-simulated sequencer reads its pins. With the inverter the figure is 0.140 µs at slow, with the NOR 0 at every corner (`signoff sim` of vin_arrival at tt, slow and fast, and of supply_order at slow and fast).

Below about 0.5 V of VCORE every device of the NOR is in weak inversion, and an unloaded VIN_OK follows the ramp through its junctions and overlaps. The NOR's PMOS are 0.5 µm and its NMOS 1 µm wide, so that unloaded VIN_OK stays under 0.4 of VCORE at slow. With 2 µm PMOS over 0.5 µm NMOS it reached 0.7 of VCORE (0.34 V at 0.47 V) in a scratch run of the monitor alone.

## Power-on reset and the shifters' reset

The power-on reset is the one of doc/notes/por-detector.md, unchanged. Its falling trip on VCORE is 0.47, 0.60 and 0.73 V at fast, tt and slow.

RST is POR_N inverted in the VIN domain: an hv NMOS (4 µm by 0.45 µm) with its gate on POR_N against a long hv PMOS pull-up of about 70 nA, then two hv inverters, so that RST moves in a few ns. While POR_N is high it equals VCORE, so this inverter is a VCORE threshold as well. It lies below the power-on reset's falling trip at every corner, so that no sag drops the enables without clearing the sequencer.

| Corner | Power-on reset falls at | RST rises at | Margin |
|---|---|---|---|
| fast | 0.47 V | 0.37 V | 0.10 V |
| tt | 0.60 V | 0.49 V | 0.11 V |
| slow | 0.73 V | 0.62 V | 0.11 V |

The RST trips are from a DC sweep of the inverter's gate. A first cut drove the shifters straight from the weak pull-up with 150 fF to VIN: in a dip of VCORE to 0.3 V at tt, RST took 1.7 µs to rise, and the shifters flipped late.

## Sequencer

EN_BIAS rises two clock edges after EN as before. The count then holds at zero until VIN_OK has passed a two-flop synchroniser. A loss of VIN_OK clears the count, EN_OTA, RELEASE and PG at once, without waiting for a clock, and EN_BIAS stays high. Since VIN_OK can only rise once the bias runs, EN_OTA rises at count 0 after the hold, RELEASE at 12 and PG at 38, which keeps the 1.2 µs between EN_OTA and RELEASE and the 2.6 µs between RELEASE and PG. The hold adds 0.3 to 0.4 µs to the wake time: VIN_OK rises 0.46 to 0.59 µs after EN in the wake bench.

## Budgets and figures

| Quantity | Budget | Figure |
|---|---|---|
| rising trip | 1.50 V or less at every corner, every sample | 1.414 to 1.452 V over 30 samples at each corner (dc, 30 mV/µs) |
| falling trip | above the VIN at which VOUT leaves 2 % at 5 mA | 1.360 to 1.394 V over 30 samples at each corner, where VOUT leaves 2 % between 1.269 and 1.308 V, so the margin is 0.058 V or more (dc) |
| trip spread at 3 sigma | 35 mV or more to each side of the window | 39 to 45 mV (section VIN window) |
| VIN current with EN high | 5 µA or less | iq 167.9 µA at tt against 164.1 before the monitor, both with the 100 µA sink of that time (`signoff sim` quiescent at tt); 211.5 µA with the 138 µA sink of doc/notes/crossing-compensation.md |
| power-down current | nothing added | one RST pull-up of 70 nA in place of three detectors |
| wake time | 0.5 µs or less added | 4.6, 4.6 and 4.5 µs at tt, slow and fast, 4.2 before |

The figures are from the benches of signoff/bindr.toml in the sign-off run at commit a275660 (its spec stage), unless a row names another run.

## Limits

A VIN fall of 0.6 V/µs or faster at tt lets VOUT leave 2 % up to 123 ns before PG falls, because the comparator lags about 0.15 µs (doc/notes/pg-fast-vin-fall.md). The vin_arrival bench lets VIN fall at 0.165 V/µs, and the sequencer bench at 0.3 V/µs.

The co-simulated sequencer reads its pins against half its own rail (benches/seq_cosim.inc), so a sag of VCORE to 0.65 V reads POR_N, which is VCORE itself, as high, as the flip-flops would. Below half the nominal rail the threshold stays at a quarter of it. The flip-flops' behaviour at low VCORE is not modelled beyond that.

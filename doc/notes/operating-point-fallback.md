# Operating points at the slow corner

The regulator's DC operating point holds several loops that set their own bias: the bias cell with its start-up, the OTA's load-adaptive bias fed back from the sense PMOS on the pass gate, the level shifters' latches and the regulation loop. At the slow corner (ss, 1.5 V, -40 C) ngspice reaches the operating point of the loop, load_step, psrr, quiescent, bias_start and wake benches, and of the model bench's transistor decks, only through its transient fallback, after Newton, gmin stepping and source stepping have failed. At tt and fast the same operating points converge by gmin or source stepping.

## Cause

The design review (finding G8) traced each failure:

- Newton from zero overshoots to NaN, because the kit's PSP models have no voltage limiting.
- Dynamic gmin stepping stalls at 4.6e-8 S, where the bias cell's start-up and the adaptive-bias loop jump between states.
- Source stepping stops at 0.4 % of the supplies, where every device is off at -40 C. With rshunt it stops instead at the VCORE-low trip of the level shifters' latches.

The DC solution itself is no obstacle: Newton converges on it in one run once it starts close, as the check below shows. The former version of this note concluded that Newton fails even from the solution, because the DC matrix is badly conditioned. That was wrong: its runs went through the configuration's options, whose noopiter skips the Newton run, which is the only run that nodesets seed, so Newton never ran in them.

## Options

signoff/bindr.toml sets gmin=1e-15, method=gear and noopiter. noopiter stays for its own reason. Without it, the failed Newton run from zero left NaN in the state that the transient fallback starts from, and in the psrr bench at ss_bcs the fallback then failed with 'timestep too small' and NaN on every node (`signoff sim signoff/crossings.toml psrr --corner ss_bcs` at commit 22b6e89 with noopiter removed). The same deck with Newton skipped through `optran 0 1 1 100n 10u 0` converged (psrr_10k 45.5 dB). The bench converged with noopiter too, and without it both at commit 32e581c and with the sink set back to 5 mA, so the failure depends on where Newton's divergence happens to end. A deck that seeds Newton with nodesets must turn the run back on with `optran 1 1 1 100n 10u 0` in its control block, and after every `reset`.

With and without noopiter (commit 32e581c, `signoff sim` of every bench of signoff/bindr.toml at tt, slow and fast, no mismatch), every printed figure was the same to its last digit, apart from currents below 1e-12 A and 0.0001 dB in psrr_10k at fast. The fallback count was the same too.

## The fallback's result is the DC solution

Check, at commit 46f6da9 on each bench's own deck at slow as signoff wrote it: the load source set to a DC value, an `op` as the configuration runs it, then the same deck with a nodeset on every node at the fallback's result, noopiter removed, and `op` again. Compared are every node that a device or resistor connects, and the supply currents. Not compared are the floating wiring nets of the extracted OTA and driver, 13 for each regulator (capacitors and signoff's 1e15 ohm only, so DC leaves them open), and the device models' internal unknowns (names with '#'), some of which differ by up to 0.19 without moving any node or current.

| Bench | Load | Fallback | Newton from the nodesets | Largest node difference | VOUT difference |
|---|---|---|---|---|---|
| loop | 0 | 7.4 s | converged, 0.8 s | 0.10 uV | 55 nV |
| loop | 5.05 mA | 7.9 s | converged, 0.8 s | 1.6 nV | 1.6 nV |
| load_step | 0 | 5.9 s | converged, 0.9 s | 60 nV | 30 nV |
| load_step | 0.1 mA (its own) | 4.6 s | converged, 0.7 s | 3.4 nV | 3.4 nV |
| load_step | 5.05 mA | 5.4 s | converged, 0.6 s | 1.3 nV | 1.3 nV |
| psrr | 0 | 5.0 s | converged, 0.5 s | 60 nV | 30 nV |
| psrr | 5.05 mA (its own) | 4.7 s | converged, 0.5 s | 1.3 nV | 1.3 nV |
| quiescent | 0 (its own) | 7.3 s | converged, 0.6 s | 90 nV | 48 nV |
| quiescent | 5.05 mA | 8.3 s | converged, 0.9 s | 1.7 nV | 1.7 nV |
| bias_start | 0 (its own) | 14.1 s | failed, fell back again | 0.98 mV | 27 uV |
| bias_start | 5.05 mA | 14.7 s | failed, fell back again | 0.17 mV | 2 pV |

At no load the sink's set node is left out as well: with no current in its diode it is held by leakage, and it lies 91 mV apart. Every supply current agrees within 17 pA. The model bench's decks are the psrr and load_step circuits, and the gate command's loop deck is the loop bench.

Each bench was then run whole from the same nodesets with Newton turned on, and its figures compared with the bench's own run at slow. psrr and quiescent took Newton at every operating point, and load_step at its initial one. All their figures are the same, psrr_worst to 0.0007 dB and load currents to 1e-11 mA. For loop, all six operating points at 5.05 mA took Newton, and five of six at no load (the 10 uA point for the gate drive started from the no-load nodesets and fell back). Its figures agree within 0.0005 degrees at no load, and within 0.001 degrees of phase margin and 0.012 degrees of inner margin at 5.05 mA.

## Regulator off at the start

The first operating point of the bias_start bench is not a DC solution. It holds a regulator powered at VIN with its bias still off, beside one with VIN at 0 V. The second alone converges with Newton. The first does not, from the fallback's nodes, with itl1 of 2000, with the default gmin, or from the nodes of a 1 ms transient. Its nodes are held by leakage at -40 C, and the fallback's 10 us transient ends before they settle: VOUT stands at 8.5 mV, where the 100 pF discharges through the 120 kohm divider with a 12 us time constant, and the OTA's pd node 1 mV off. Started from a 1 ms transient operating point (`optran 1 1 1 100n 1m 0` before the bench's transient, commit 46f6da9), VOUT starts at 32 nV and the figures at slow move by little:

| Figure | 10 us fallback | 1 ms transient |
|---|---|---|
| start_time | 0.1408 us | 0.1416 us |
| iin_off_ua | 0.1396 uA | 0.1384 uA |
| iin_bias_ua | 10.1242 uA | 10.1238 uA |
| bias_current_ua | 2.7609 uA | 2.7609 uA |

The wake bench starts the same way, with EN low and every enable off, and its first operating point fell back at slow and at ss_cold_1v8 at commit 46f6da9, though not at 32e581c. An `op` of the same deck converged by gmin stepping. With the 1 ms transient operating point the bench converged without the fallback, and wake_time and overshoot at slow were the same to the last digit (band_time 0.002 us apart).

## Fallbacks counted

Transient fallbacks in each run of `signoff sim` at commit 46f6da9, without mismatch. loop and gate count every operating point, 54 for the nine loads, since each `.ac` solves its operating point again, and wake counts its run at 5 mA.

| Bench | tt | slow | fast | ss_bcs | ff_wcs | ff_hot_1v5 | ss_cold_1v8 |
|---|---|---|---|---|---|---|---|
| loop | 0 | 54 | 0 | 54 | 0 | 0 | 54 |
| gate | 0 | 54 | 0 | 54 | 0 | 0 | 54 |
| psrr | 0 | 3 | 0 | 3 | 0 | 0 | 3 |
| load_step | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| bias_start | 0 | 1 | 0 | 1 | 0 | 0 | 1 |
| quiescent | 0 | 1 | 0 | | | | |
| model | 0 | 4 | 0 | | | | |
| wake | 0 | 1 | 0 | 0 | 0 | 0 | 1 |
| dc, function, power_down, supply_order, por | 0 | 0 | 0 | | | | |

Blank cells were not run. Every fallback finished. At commit 32e581c the counts at slow were the same, except loop and gate with 24 for their four loads and wake with none.

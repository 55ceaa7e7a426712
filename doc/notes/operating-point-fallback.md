# Operating points

The regulator's DC operating point holds several loops that set their own bias: the bias cell with its start-up, the OTA's load-adaptive bias fed back from the sense PMOS on the pass gate, the level shifters' latches, the supply monitor's reset and comparator, and the regulation loop. Every bench of signoff/bindr.toml but supply_order (section Supply order) now finds its operating points by ngspice's transient method alone: `optran 0 0 0 10n 30u 0` in the configuration's [spice] init, that is no Newton run, no gmin or source stepping, and a transient of 30 us in steps of 10 ns from the supplies switched on. The project's own commands write the same line through scripts/ngspice_run.py, except the gate command's bias servo, whose nodesets need Newton first (`optran 1 1 1 10n 30u 0`).

## Cause

The design review (finding G8) traced each failure:

- Newton from zero overshoots to NaN, because the kit's PSP models have no voltage limiting.
- Dynamic gmin stepping stalls at 4.6e-8 S, where the bias cell's start-up and the adaptive-bias loop jump between states.
- Source stepping stops at 0.4 % of the supplies, where every device is off at -40 C. With rshunt it stops instead at the VCORE-low trip of the level shifters' latches.

The DC solution itself is no obstacle: Newton converges on it in one run once it starts close, as the check below shows. The former version of this note concluded that Newton fails even from the solution, because the DC matrix is badly conditioned. That was wrong: its runs went through the configuration's options, whose noopiter skips the Newton run, which is the only run that nodesets seed, so Newton never ran in them.

## Method

Until the supply monitor entered the top, the configuration set gmin=1e-15, method=gear and noopiter, and at slow the operating points came from ngspice's default transient fallback (100 ns steps for 10 us) after gmin and source stepping failed. noopiter was needed then: without it the failed Newton run from zero left NaN in the state that the fallback starts from, and psrr at ss_bcs failed (commit 22b6e89). With the monitor in the top, gmin and source stepping failed at tt as well (quiescent), and the default fallback stopped with timestep too small at slow in psrr, load_step, quiescent and bias_start (`signoff sim` at commit c710a13). Cutting parts of the monitor out of a scratch copy showed no single culprit: without the reset's hysteresis switch the quiescent deck converged at tt by gmin stepping, but the slow decks still failed.

The transient method in 10 ns steps for 30 us converged in every one of them. It gave the same figures as 1 ns steps for 30 us and 10 ns steps for 60 us (psrr at slow 44.584 dB, at tt 47.207 dB; load_step at slow 128.73 mV), and the same as the default fallback had given before the monitor (44.585 dB at slow). The method's supply ramp (its last argument) is left off: with it, the load that the deck ended with depended on the ramp and run times (psrr at slow: 0.0003, 2.50 and 4.97 mA for three settings, against 5 mA set), which looks like an interaction of ngspice's ramp with the current sources.

Two bench changes came with it. The reference pin carries 2 pF of output capacitance beside its 10 kohm (benches/bench_parts.inc): without it the pin was a node of a few femtofarads, where the soft-start switch's edges stopped the loop bench at ss_bcs and power_down at slow with timestep too small. power_down steps at 10 ns at most when the enables fall.

## The transient method's result is the DC solution

Check, with the method of the configuration, on the psrr, quiescent and load_step decks at slow as `signoff sim` wrote them at commit 5e15abb: the load source set to a DC value, an `op` through the transient method, then the same deck with a nodeset on every node at that result and `optran 1 0 0 10n 30u 0`, that is plain Newton first, and `op` again. Compared are every node that a device or resistor connects (204), and the supply currents. Not compared are the floating wiring nets of the extracted OTA and driver (13, capacitors and signoff's 1e15 ohm only) and the device models' internal unknowns (names with '#').

| Deck | Load | Transient method | Newton from the nodesets | Largest node difference | VOUT difference |
|---|---|---|---|---|---|
| psrr | 0 | 19.7 s | converged, 1.1 s | 1.2 nV | 0.7 nV |
| psrr | 5.05 mA | 19.4 s | converged, 0.7 s | 1.2 nV | 0.6 nV |
| quiescent | 0 | 17.1 s | converged, 0.8 s | 2.6 nV | 0.7 nV |
| quiescent | 5.05 mA | 17.2 s | converged, 1.6 s | 1.2 nV | 0.6 nV |
| load_step | 0 | 22.0 s | converged, 0.7 s | 1.2 nV | 0.7 nV |
| load_step | 5.05 mA | 17.3 s | converged, 1.4 s | 1.2 nV | 0.6 nV |

At no load the sink's set node is left out: with no current in its diode it is held by leakage, and it lies 91 mV apart. Every supply current agrees within 1 pA. The loop bench and the gate command's loop deck hold the same circuit as psrr, and the model bench's decks the psrr and load_step circuits.

The same check at commit 46f6da9, before the monitor and with the default transient fallback, gave the same result for the loop, load_step, psrr and quiescent benches at 0 and 5.05 mA: plain Newton from the fallback's nodes in under 1 s, connected nodes within 0.1 uV, supply currents within 17 pA, and each bench re-run from those nodesets gave its figures again (loop within 0.012 deg).

## Regulator off at the start

Where a bench starts with the regulator off, its first operating point is the state 30 us after the supplies came up, not the DC solution, because some nodes are then held by leakage alone. The first operating point of the bias_start bench is such a state. It holds a regulator powered at VIN with its bias still off, beside one with VIN at 0 V. The second alone converges with Newton. The first does not, from the fallback's nodes, with itl1 of 2000, with the default gmin, or from the nodes of a 1 ms transient. Its nodes are held by leakage at -40 C, and the fallback's 10 us transient ends before they settle: VOUT stands at 8.5 mV, where the 100 pF discharges through the 120 kohm divider with a 12 us time constant, and the OTA's pd node 1 mV off. Started from a 1 ms transient operating point (`optran 1 1 1 100n 1m 0` before the bench's transient, commit 46f6da9), VOUT starts at 32 nV and the figures at slow move by little:

| Figure | 10 us fallback | 1 ms transient |
|---|---|---|
| start_time | 0.1408 us | 0.1416 us |
| iin_off_ua | 0.1396 uA | 0.1384 uA |
| iin_bias_ua | 10.1242 uA | 10.1238 uA |
| bias_current_ua | 2.7609 uA | 2.7609 uA |

The wake bench starts the same way, with EN low and every enable off, and its first operating point fell back at slow and at ss_cold_1v8 at commit 46f6da9, though not at 32e581c. An `op` of the same deck converged by gmin stepping. With the 1 ms transient operating point the bench converged without the fallback, and wake_time and overshoot at slow were the same to the last digit (band_time 0.002 us apart).

Such a state is what the chip holds when its enables follow the supplies within tens of microseconds, and the only figure that moved with a longer start was start_time, by 0.6 %, so the benches keep their 30 us start and no pending row stays for it.

## Counts

Before the monitor, the fallback ran at slow and the ss crossings in loop and gate (54 operating points each), psrr (3), load_step, bias_start and wake (1 each), and not at tt and fast (commit 46f6da9). Now every operating point of every bench runs the transient method, at every corner.

## Supply order

The supply_order bench starts with every supply at 0 V, so its operating point is all zero. The transient method stopped there at slow in the sign-off run at commit 11492a0 (trouble at the bias cell's IB_MON output and the floating body net of an rppd segment in the extracted OTA), and the bench's own `.option method=gear reltol=1e-4 trtol=1` did not help. The deck now runs `optran 1 0 0 10n 30u 0`, plain Newton first. At slow that Newton run fails too, and the transient method that follows it then converges (its log says 'Transient op started' and 'finished successfully', in the sign-off run at commit a275660), while at fast Newton converges alone. Why the transient method converges after a failed Newton run and not from the zero state alone was not found; a failed Newton run leaves its last iterate as the transient's start, which is the likely difference, but no run isolated it. Run at slow from the deck of that sign-off run with this line, with and without the bench's options, the figures agreed within 0.6 mV (vcore_release_off 0.593 against 0.593 V, pg_start 6.501 us both). The options stay: without them the run at fast stopped with timestep too small at 63.6 us, where VCORE is lost and the power-on reset shuts the regulator down (`signoff sim` of supply_order on the circuits of commit a275660: at tt, slow and fast with the options removed, and at fast with them).

Once the VIN divider had 37 units (commit 5c766c3) the same line failed at slow again: the transient method after the failed Newton run stopped with timestep too small, every node at NaN, and the transient method alone, steps of 5 or 20 ns, or 10 us in place of 30 us did no better (scratch runs of the deck at slow). Since every supply is 0 V at the start, the zero state is the operating point, so the deck now skips it and starts the transient from every node at 0 V (`tran ... uic`). At slow and fast every figure of the bench equals that of the sign-off run at a275660 to the digits of the README (`signoff sim signoff/bindr.toml supply_order --corner slow,fast`).

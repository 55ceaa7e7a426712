# BINDR

BINDR is a low-dropout regulator hard macro on IHP SG13G2. It turns VIN (1.5 to 1.8 V) into a 1.200 V rail for the LNA and VCO of a radio transceiver, for loads from 0 to 5 mA, with 100 pF of on-chip cap_cmim as its only output capacitor. A supply monitor judges both rails: a power-on reset on VCORE, and a comparator that reads VIN against the reference by ratio. A wake-up sequencer on the 1.2 V core rail enables the bias, waits for VIN, enables the error amplifier, releases the pass-gate clamp, and asserts PG after a fixed count.

The pass device, the driver and the OTA are drawn with the kit's PCells (doc/layout.md). Each passes DRC, LVS and the kit's antenna rules in a configuration of its own, and every transistor row of the regulator simulates their extracted netlists (capacitance only) at the typical, slow and fast corners. The bias, divider, compensation, level shifters and supply monitor are simulated as schematic, and no core layout is assembled yet. The open items are listed in signoff/pending.

## Block diagram

```
 VCORE (1.2 V)                         VIN (1.5 to 1.8 V, sg13_hv only)
 CLK --+-----------+ EN_BIAS -[buf]-[ls]- bindr_bias --- IB_OTA ----------+
 EN  --| bindr_seq | EN_OTA  -[buf]-[ls]-------------------+              |
       |  (RTL)    | RELEASE -[buf]-[ls]--+                 v              v
 PG <--+-----------+            ^ RST     |   VREF -(+) bindr_ota -- x -- bindr_driver -- gate -- bindr_pass --+-- VOUT
 POR_N, VIN_OK ^                |         |   FB ---(-)   ^  ^            |  sense            ^ IB_DRV        |
               +------ bindr_monitor      |           CC -+  +--- IADAPT -+                   |               +- IB_SINK (138 uA)
                       (VCORE reset, VIN  +-> soft start, x clamp, gate clamp                  |               +- Cc to CC
                       by ratio, IB_MON)       FB <---------------- bindr_divider <-------------------------- +- 100 pF cap_cmim
```

The loop has two inversions (driver, pass device), so FB goes to the OTA's inverting input. The driver's PMOS diode and the pass device form a current mirror of ratio N = 8, so the gate follows VIN at high frequency. A sense PMOS on the same gate returns 1/240 of the pass current to the OTA as its load-adaptive bias. Cc runs from VOUT into the cascoded mirror-side node (CC) of the OTA, which makes an inner loop through the mirror, x, the driver and the pass device. C_x (1.5 pF) sits behind 6 kohm, which puts a zero near 18 MHz into that inner loop (doc/notes/crossing-compensation.md). The OTA's x side is not cascoded, because x swings from 0.38 V (fast, no load) to 1.00 V (slow, 5 mA). doc/notes/ota-driver-redesign.md gives the budgets behind the sizes.

## Results

Figures from `signoff run signoff/bindr.toml` at commit 2b517d9 (last line SIGNOFF PASS), the last commit that changes a circuit, a bench, the logic, the model or the layout, at tt (1.65 V, 27 C), slow (ss, 1.5 V, -40 C) and fast (ff, 1.8 V, 85 C). Each figure is the worst over the loads and points that its bench visits. In every row the pass device, the driver and the OTA are simulated from Magic's extraction of their drawn layout (capacitance only, fingers merged by scripts/merge_fingers.py), and the bias, divider, level shifters, Cc, C_x and the output capacitors from their schematic, so the netlist column reads "extracted blocks". signoff itself words every row "on the schematic", because the top is a schematic. Rows marked pending are listed in signoff/pending with their reason.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| vout_low, VOUT at 3 sigma (30 samples, 1.5 and 1.8 V) | 1.164 V or more | 1.1787 V | 1.1768 V | 1.1813 V | extracted blocks | met |
| vout_high, VOUT at 3 sigma (30 samples) | 1.236 V or less | 1.2226 V | 1.2187 V | 1.2273 V | extracted blocks | met |
| undershoot, 0.1 to 5 mA in 500 ns | 150 mV or less | 140.4 mV | 143.1 mV | 141.2 mV | extracted blocks | met |
| undershoot_stretch | 100 mV or less | 140.4 mV | 143.1 mV | 141.2 mV | extracted blocks | missed (stretch) |
| phase_margin, 0 to 5 mA | 45 deg or more | 52.4 | 56.4 | 48.4 | extracted blocks | met |
| inner_loop_margin, Cc loop, 0 to 5 mA | 45 deg or more | 53.7 | 54.1 | 52.3 | extracted blocks | met |
| psrr_10k at 5 mA | 40 dB or more | 47.2 dB | 44.6 dB | 48.1 dB | extracted blocks | met |
| psrr_1m at 5 mA | 15 dB or more | 25.9 dB | 22.7 dB | 27.4 dB | extracted blocks | met |
| psrr_1m_stretch | 25 dB or more | 25.9 dB | 22.7 dB | 27.4 dB | extracted blocks | missed at slow (stretch) |
| wake_time, EN to VOUT within 2 % with PG, 5 mA | 5 us or less | 4.20 us | 4.20 us | 4.20 us | extracted blocks | met |
| wake_overshoot, 5 mA | 60 mV or less | 0.005 mV | 0.024 mV | 0.001 mV | extracted blocks | met |
| iq, no load (tt only) | 220 uA or less | 164.1 uA | | | extracted blocks | met |
| ipd (fast only) | 2 uA or less | | | 0.285 uA | extracted blocks | met |
| gate_pole, gate pole over UGF (slow only) | 1 or more | | 20.1 | | extracted pass device | met |
| function_tt, whole sequence co-simulated (tt only) | 3 % or less | 0.44 % | | | extracted blocks | met |
| function | 3 % or less | 0.44 % | 0.76 % | 0.63 % | extracted blocks | met |
| bias_startup | 1 us or less | 0.12 us | 0.14 us | 0.21 us | extracted blocks | met |
| model_undershoot, model against transistors on the load step | 20 mV or less | 6.2 mV | 14.3 mV | 13.3 mV | model fitted to extracted blocks | met |
| sequencer_bench, failures (RTL co-simulated with the model, no corner) | 0 | 0 | | | RTL and model | met |
| sequencer_reset, unknown outputs after reset (Icarus, no corner) | 0 | 0 | | | RTL | met |
| flow_violations, routing violations (stock flow) | 0 | 0 | | | routed sequencer | met |
| setup_slack, slow and fast Liberty corners, 5 % derate | 0 ns or more | 78.97 ns | | | routed sequencer | met |
| hold_slack, slow and fast Liberty corners, 5 % derate | 0 ns or more | 0.127 ns | | | routed sequencer | met |
| supply_order_iin_vcore_low (own row) | 2 uA or less | | 0.0012 uA | 0.027 uA | extracted blocks | met |
| supply_order_iin_vcore_lost (own row) | 2 uA or less | | 0.0053 uA | 0.030 uA | extracted blocks | met |
| supply_order_vout (own row) | 0.1 V or less | | 0.051 V | 0.020 V | extracted blocks | met |
| supply_order_pg_start (own row), EN held high while VCORE ramps: VCORE up to PG | 4 us or more | | 6.10 us | 4.60 us | extracted blocks, schematic POR | met |
| por_vcore_on (own row), VCORE at which POR_N rises | 0.98 V or less | 0.851 V | 0.934 V | 0.758 V | schematic POR | met |
| por_delay (own row), POR_N low after a VCORE step | 0.1 us or more | 0.229 us | 0.292 us | 0.188 us | schematic POR | met |
| por_dip_reset (own row), POR_N low after a dip to 0.3 V | 0.05 us or more | 0.121 us | 0.118 us | 0.927 us | schematic POR | met |
| wake_mismatch_fast (own row), wake_time over 30 samples | 5 us or less | | | 4.20 us | extracted blocks | met |
| wake_mismatch_fast_overshoot (own row), over 30 samples | 60 mV or less | | | 0.001 mV | extracted blocks | met |
| wake_light_overshoot (own row), wake at 0 and 0.1 mA | 60 mV or less | 1.58 mV | 1.18 mV | 1.43 mV | extracted blocks | met |

In the gate row, scripts/gate.py fits the extracted pass device alone and takes the loop's unity-gain frequency from the loop bench on the extracted blocks. The quiescent current is 120.0 uA at slow and 220.0 uA at fast, where the specification does not bound it (`signoff sim signoff/bindr.toml quiescent --corner tt,slow,fast --samples 0` at commit 5c6b310). At slow the loop, load_step, psrr and bias_start benches reach their operating point only through ngspice's transient fallback (review finding F3, doc/notes/operating-point-fallback.md).

Each drawn block also has a configuration of kind analog with DRC, LVS and one row on its extracted netlist alone (`signoff run signoff/NAME.toml` of each at commit 327ac8c, and of signoff/ota.toml again at 5c6b310; the pass configuration also runs its planted guard-ring fault, which LVS catches):

| Configuration | Row | Limit | Worst | DRC, LVS |
|---|---|---|---|---|
| signoff/pass.toml | pass_ron, on-resistance at 5 mA | 8 ohm or less | 6.08 ohm (slow, 85 C) | pass |
| signoff/driver.toml | driver_g2, output conductance at 5 mA | 15 to 30 mS | 19.06 mS (slow) | pass |
| signoff/ota.toml | ota_gain, open-loop gain on its own load | 30 dB or more | 41.0 dB (fast) | pass |

Their layout-rule rows (LU.b and the wide-metal spacing) stay open with a 'tool:' reason in signoff/pending; `make rules` measures them on the drawn GDS and counts no violation.

## Required tools

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending). ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen script), Python 3.11 with its venv module and the klayout module, KLayout with its Python (`klayout -zz`), Magic and Netgen for signoff's extraction, OpenVAF for the model, Icarus Verilog (iverilog, vvp) for the reset test, the OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD for the sequencer's flow, GNU make and the IHP SG13G2 kit under $PDK_ROOT are needed as well. signoff supplies the kit's standard cells (sg13g2_buf_1) to the decks from the kit's SPICE by itself, so the configuration does not include that file again, which would define the cells twice. The gate command includes it in its own loop deck.

Every operating point of the benches is ngspice's transient method alone, 10 ns steps for 30 us from the supplies switched on (`optran 0 0 0 10n 30u 0` in signoff/bindr.toml), because Newton, gmin stepping and source stepping fail at slow and the default transient fallback stopped with timestep too small once the supply monitor entered the top. doc/notes/operating-point-fallback.md checks that its result is the DC solution. The bench's reference carries 2 pF of output capacitance beside its 10 kohm.

## Set-up

Run the function bench at the typical corner, with the sequencer co-simulated (this first draws and extracts the pass device, the driver and the OTA, whose extracted netlists the top simulates, as `make signoff`, `make mismatch300` and `make crossings` do too):

    make function

Run the tests (this also builds the co-simulation library):

    make test

The test target makes a virtual environment in build/venv that sees the system's packages, and installs pytest and numpy there from PyPI when the system lacks them. pip keeps no cache, so the target works with an empty or unwritable home folder. The gate command, which signoff runs, still takes numpy from the system's python3.

`make signoff` runs the whole sign-off, as CI does after the tests, and `make gate` runs the gate measurement at the slow corner on its own. `make model` compiles the Verilog-A model (`make test` and `make signoff` do it first), and `make flow` takes the sequencer through the stock flow into build/flow. `make mismatch300` runs the dc bench with 300 mismatch samples at the typical corner, which is too long for CI. `make plots` draws the datasheet's curves (doc/plot_*.png) from the benches, outside CI; it installs matplotlib into build/venv.

`make layout` draws every drawn block into build/gds with the kit's PCells, `make rules` measures LU.b and the wide-metal spacing rules on them with scripts/rules.py, and `make antenna` runs the kit's antenna deck on each of them with scripts/antenna.py. Both fail on any violation and run in CI; they are make targets and not sign-off rows, because signoff takes figures only from simulations of a netlist. `signoff run signoff/pass.toml` checks the drawn pass device alone (DRC, LVS, extraction and its on-resistance row), after `make layout`. `make picture` renders doc/bindr_pass.png again.

## Corner crossings

signoff/crossings.toml adds the crossings of the specification's ranges to the sign-off configuration as corners of their own. VCORE is low where VIN is low, as in the locked corners.

| Corner | Devices | Passives (res, cap, hbt) | VIN | VCORE | Temperature |
|---|---|---|---|---|---|
| ss_bcs | ss | bcs | 1.5 V | 1.08 V | -40 C |
| ff_wcs | ff | wcs | 1.8 V | 1.32 V | 85 C |
| ff_hot_1v5 | ff | bcs | 1.5 V | 1.08 V | 85 C |
| ss_cold_1v8 | ss | wcs | 1.8 V | 1.32 V | -40 C |

`make crossings` runs the shortest bench of each block (psrr, loop, dc, wake, bias_start and gate) at these corners and prints signoff's tables, each followed by the figure of every corner. Only dc runs with mismatch, over 30 samples as at the locked corners, and it keeps its own sweep of VIN over 1.5 and 1.8 V. CI does not run this target.

Figures of `make crossings JOBS=8` at commit 5c6b310, on the extracted blocks as in the results above (dc with 30 samples, the other benches without mismatch).

| Row | Limit | ss_bcs | ff_wcs | ff_hot_1v5 | ss_cold_1v8 | Status |
|---|---|---|---|---|---|---|
| vout_low, 3 sigma of 30 samples | 1.164 V or more | 1.1784 V | 1.1793 V | 1.1813 V | 1.1768 V | met |
| vout_high, 3 sigma of 30 samples | 1.236 V or less | 1.2191 V | 1.2266 V | 1.2273 V | 1.2187 V | met |
| phase_margin, 0 to 5 mA | 45 deg or more | 52.0 | 52.6 | 49.7 | 54.6 | met |
| inner_loop_margin, 0 to 5 mA | 45 deg or more | 49.3 | 57.3 | 52.8 | 54.8 | met |
| psrr_10k at 5 mA | 40 dB or more | 45.6 dB | 47.3 dB | 43.2 dB | 49.0 dB | met |
| psrr_1m at 5 mA | 15 dB or more | 24.5 dB | 26.0 dB | 22.8 dB | 26.9 dB | met (stretch of 25 dB missed at ss_bcs and ff_hot_1v5) |
| wake_time, 5 mA | 5 us or less | 4.20 us | 4.20 us | 4.20 us | 4.20 us | met |
| wake_overshoot, 5 mA | 60 mV or less | 0 mV | 0.030 mV | 0 mV | 0.025 mV | met |
| wake_light_overshoot, 0 and 0.1 mA | 60 mV or less | 2.53 mV | 0.029 mV | 1.99 mV | 1.59 mV | met |
| gate_pole, 0 to 5 mA | 1 or more | 16.0 | 19.1 | 16.0 | 19.1 | met |
| bias_startup | 1 us or less | 0.24 us | 0.09 us | 0.36 us | 0.25 us | met |

The first crossings run on the extracted blocks (commit ea3449a) missed wake_overshoot at ss_bcs with 63.7 mV: the soft start is an RC of the kit's passives, fastest with bcs passives, while ss devices slew x slowest. The soft-start capacitor grew from 3 to 3.9 pF (doc/notes/soft-start-crossing.md), which brought it to 49.0 mV at 327ac8c; with the OTA's bias settled before RELEASE (commit 5c6b310, doc/notes/wake-light-load.md) it is 0 mV. In that run the psrr operating point at ss_bcs also failed, and at 327ac8c it converged through ngspice's transient fallback (doc/notes/operating-point-fallback.md).

## Operation

| Event | Clock cycles | Time after EN at 10 MHz (wake bench, tt / slow / fast) |
|---|---|---|
| EN rises, synchronised by two flip-flops | 2 after EN | 0.2 us |
| EN_BIAS, the bias and the VIN comparator start | 0 | 0.2 us |
| VIN_OK rises, synchronised by two flip-flops | 2 after VIN_OK | 0.6 to 0.7 us |
| EN_OTA, x held at VSS | 0 after the synchroniser | 0.7 / 0.8 / 0.7 us |
| RELEASE, clamps off, soft start begins | 12 | 1.9 / 2.0 / 1.9 us |
| PG | 38 | 4.5 / 4.6 / 4.5 us |

The count holds at zero after EN_BIAS until VIN_OK has passed its synchroniser. EN falling clears every output at once. The gate clamp then holds the pass gate at VIN, and VOUT decays through the divider and the load. VIN_OK falling (VIN below about 1.40 V) clears EN_OTA, RELEASE, PG and the count at once and leaves EN_BIAS high, so the soft start and the count run again when VIN returns above about 1.45 V. PG leads VOUT out of the 2 % band for VIN falls up to 0.3 V/us; faster falls let VOUT leave the band up to 0.12 us first (signoff/pending, pg_fast_vin_fall).

The supply monitor (bindr_monitor, doc/notes/supply-monitor.md) drives the sequencer's asynchronous clear (POR_N) beside EN. It holds every flip-flop cleared until VCORE has passed 0.76 V (fast) to 0.93 V (slow) for a further 0.19 to 0.29 us, and clears them again when VCORE falls below 0.47 to 0.73 V (por bench), so EN may be tied high: the count starts at zero after every VCORE ramp or dip. POR_N, inverted in the VIN domain, also forces the three level shifters' outputs low, and it is the only VCORE decision in the macro.

## Ports

| Port | Domain | Function |
|---|---|---|
| VIN | 1.5 to 1.8 V | supply of the regulator |
| VSS | 0 V | ground |
| VOUT | 1.200 V | regulated output, 0 to 5 mA |
| VREF | 0.5 V | reference, from a source of about 10 kohm; a gate load and leakage only while RELEASE is low |
| VCORE | 1.08 to 1.32 V | core rail of the sequencer, the power-on reset and the level-shifter inputs |
| EN_BIAS, EN_OTA, RELEASE | VCORE | enables from the sequencer |
| POR_N | VCORE | power-on reset, to the sequencer's asynchronous clear |
| VIN_OK | VCORE | VIN present, to the sequencer |
| CLK, EN, PG | VCORE | sequencer clock (10 MHz), enable and power good |

## Cells

| Cell | Function |
|---|---|
| bindr_bias | beta-multiplier bias with rppd resistor and start-up, sinks IB_OTA (4 uA), IB_DRV (2 uA, pass gate), IB_SINK (138 uA, VOUT) and IB_MON (1 uA, VIN comparator) |
| bindr_ota | hv PMOS input pair in its own well, long sinks in strong inversion, a standing bleed past the signal mirror, a cascode on the CC side only, load-adaptive bias from its own diode with a capped sense current, soft-started reference switched off REF until release, and x clamp |
| bindr_driver | 480 um hv NMOS common source over 195 ohm into the N = 8 mirror diode (30 pass fingers), sense PMOS (one finger), gate clamp |
| bindr_pass | 12 rfpmosHV instances of 20 fingers of 10 um by 0.45 um (2.4 mm) |
| bindr_divider | 12 rppd units of 10 kohm (1 um wide) and two dummies, 7 over 5 |
| bindr_ls | level shifter, its outputs forced low by RST |
| bindr_monitor | supply monitor of both rails: the VCORE power-on reset (thick-oxide detector with hysteresis, starved delay, inverters into POR_N), RST for the shifters, and the VIN comparator (29 rhigh units with hysteresis by a shorted unit, a symmetrical hv OTA on 1 uA, a thick-oxide gate into VCORE for VIN_OK) |
| bindr | the top: the blocks, three level shifters, Cc (1.5 pF), C_x (1.5 pF behind 6 kohm) and 13 cap_cmim of 7.7 pF. bindr_core holds them with the two loop-break points (FB, CC) as port pairs, which bindr joins |

The sequencer is rtl/bindr_seq.sv. In the wake, function, supply_order, vin_arrival, vin_ramp and vcore_sag benches it is co-simulated through rtl/bindr_seq_cosim.sv, which `make cosim` compiles into build/bindr_seq_cosim.so; its pins are read against half its own rail (benches/seq_cosim.inc). Its own benches are command benches without corners: `sequencer` (scripts/sequencer_bench.py) co-simulates it with the Verilog-A model, whose VIN_OK follows a VIN with dips, and counts failures of its order, its counts, the hold until VIN_OK and the counts after its synchroniser, the clear when VIN_OK falls, PG against VOUT at all times, the clear on EN low and the power-on reset; `sequencer_reset` (scripts/sequencer_reset.py) runs the RTL in Icarus from power-up with EN and VIN_OK each tied low and high, and counts unknown outputs; `sequencer_flow` (scripts/seq_flow.sh, `make flow`) takes it through the kit's stock ORFS flow with sg13g2_stdcell at the slow and fast corners with a 5 % derate (doc/notes/sequencer-flow.md).

## Model

model/bindr.va is the regulator's Verilog-A model (module bindr_model, with the ports of the transistor top), compiled by OpenVAF into build/bindr_model.osdi by `make model`: output impedance with two poles and a zero whose values follow the pass current, supply rejection with its pole, dropout through the pass device's on-resistance, quiescent and ground current, EN as a smooth product of the three enables, and the supply monitor's POR_N and VIN_OK as smooth steps of VCORE and VIN (no hysteresis, since the model is continuous). The `model` command bench (scripts/model.py, fits in scripts/model_fit.py) fits it at each corner to runs of the extracted blocks and compares its load step with the transistors' (doc/notes/model.md).

## Gate measurement

scripts/gate.py drives bindr_pass common source with its drain at AC ground in an ngspice .ac run, fits Z_in = R_g + 1/(j w C_gg_eff) as in *Analog Circuit Design: MOST RF Circuits, Sigma-Delta Converters and Translinear Circuits* (Sansen, van de Plassche, Huijsing, eds., 1996), chapter "RF modelling of MOSFETs", section "Common source-bulk configuration", and prints the lumped gate beside a five-section RC ladder of one finger. Under signoff it also runs the loop bench and prints pole_ratio, the gate pole from the driver's output resistance plus R_g against C_gg_eff, over the loop's unity-gain frequency, at the loop bench's nine loads from 0 to 5 mA. The fitted series resistance holds the channel and well loss behind C_gg_eff as well as the gate resistance, so it is 3 to 12 times the kit's gate resistor.

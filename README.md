# BINDR

BINDR is a low-dropout regulator hard macro on IHP SG13G2. It turns VIN (1.5 to 1.8 V) into a 1.200 V rail for the LNA and VCO of a radio transceiver, for loads from 0 to 5 mA, with 100 pF of on-chip cap_cmim as its only output capacitor. A supply monitor judges both rails: a power-on reset on VCORE, and a comparator that reads VIN against the reference by ratio. A wake-up sequencer on the 1.2 V core rail enables the bias, waits for VIN, enables the error amplifier, releases the pass-gate clamp, and asserts PG after a fixed count.

The pass device, the driver, the OTA, the bias, the divider, the compensation, the level shifter and the supply monitor are drawn with the kit's PCells (doc/layout.md). Each passes DRC, LVS and the kit's antenna rules in a configuration of its own, and every transistor row of the regulator simulates their extracted netlists (capacitance only) at the typical, slow and fast corners. No core layout is assembled yet. The open items are listed in signoff/pending.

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

Figures from the spec stage of `signoff run signoff/bindr.toml` in .ci/run on a clean clone at commit 2f44df2 (43 of 44 items passed, and the three planted faults caught), at tt (1.65 V, 27 C), slow (ss, 1.5 V, -40 C) and fast (ff, 1.8 V, 85 C). Each figure is the worst at its corner over the loads, points and samples that its bench visits (signoff's values.csv of that run). The only miss is vcore_sag_pg at slow, listed in signoff/pending with its cause (doc/notes/vcore-dip-extracted-monitor.md). The circuits are those of commit e6a1ad7; the sequencer takes EN_BIAS and EN_OTA from the second flip-flops of its synchronisers since f042dc2, which moves every wake-up event 0.2 us earlier. Commits after 2f44df2 change only the documents, the notes and the records of attempts in signoff/hot.toml. In every row that simulates the regulator, every leaf block (the pass device, driver, OTA, bias, divider, compensation, the three level shifters and the supply monitor) is simulated from Magic's extraction of its own drawn layout (capacitance only, fingers merged by scripts/merge_fingers.py), and the output capacitors from their schematic, so the netlist column reads "extracted blocks". The wiring between the blocks is not drawn yet. signoff itself words every row "on the schematic", because the top is a schematic.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| vout_low, VOUT at 3 sigma (30 samples, 1.5 and 1.8 V) | 1.164 V or more | 1.181 V | 1.179 V | 1.184 V | extracted blocks | met |
| vout_high, VOUT at 3 sigma (30 samples) | 1.236 V or less | 1.215 V | 1.211 V | 1.22 V | extracted blocks | met |
| undershoot, 0.1 to 5 mA in 500 ns | 150 mV or less | 115.2 mV | 119.3 mV | 110.4 mV | extracted blocks | met |
| undershoot_stretch | 100 mV or less | 115.2 mV | 119.3 mV | 110.4 mV | extracted blocks | missed (stretch) |
| phase_margin, nine loads from 0 to 5 mA | 45 deg or more | 58.83 deg | 61.95 deg | 55.97 deg | extracted blocks | met |
| inner_loop_margin, Cc loop, nine loads from 0 to 5 mA | 45 deg or more | 49.93 deg | 50.95 deg | 48.91 deg | extracted blocks | met |
| psrr_10k at 5 mA | 40 dB or more | 47.1 dB | 44.45 dB | 48 dB | extracted blocks | met |
| psrr_1m at 5 mA | 15 dB or more | 25.78 dB | 23.14 dB | 26.85 dB | extracted blocks | met |
| psrr_1m_stretch | 25 dB or more | 25.78 dB | 23.14 dB | 26.85 dB | extracted blocks | missed at slow (stretch) |
| wake_time, EN to VOUT within 2 % with PG, 5 mA | 5 us or less | 4.501 us | 4.701 us | 4.400 us | extracted blocks | met |
| wake_overshoot, 5 mA | 60 mV or less | 0.01 mV | 0.078 mV | 0.001 mV | extracted blocks | met |
| iq, no load (tt only) | 220 uA or less | 211.5 uA |  |  | extracted blocks | met |
| ipd (fast only) | 2 uA or less |  |  | 0.1189 uA | extracted blocks | met |
| gate_pole, gate pole over UGF, nine loads (slow only) | 1 or more |  | 22.11 |  | extracted blocks | met |
| function_tt, whole sequence co-simulated (tt only) | 3 % or less | 0.4486 % |  |  | extracted blocks | met |
| function | 3 % or less | 0.4486 % | 0.9763 % | 0.5975 % | extracted blocks | met |
| bias_startup | 1 us or less | 0.2208 us | 0.3053 us | 0.2673 us | extracted blocks | met |
| model_undershoot, model against transistors on the load step | 20 mV or less | 4.52 mV | 15.54 mV | 2.53 mV | model fitted to extracted blocks | met |
| sequencer_bench, failures (RTL co-simulated with the model, no corner) | 0 | 0 |  |  | RTL and model | met |
| sequencer_reset, unknown outputs after reset (Icarus, no corner) | 0 | 0 |  |  | RTL | met |
| flow_violations, routing violations (stock flow) | 0 | 0 |  |  | routed sequencer | met |
| setup_slack, slow and fast Liberty corners, 5 % derate | 0 ns or more | 78.78 ns |  |  | routed sequencer | met |
| hold_slack, slow and fast Liberty corners, 5 % derate | 0 ns or more | 0.1263 ns |  |  | routed sequencer | met |
| supply_order_iin_vcore_low (own row) | 2 uA or less |  | 0.00054 uA | 0.02764 uA | extracted blocks | met |
| supply_order_iin_vcore_lost (own row) | 2 uA or less |  | 0.004825 uA | 0.02995 uA | extracted blocks | met |
| supply_order_vout (own row) | 0.1 V or less |  | 0.04704 V | 0.01931 V | extracted blocks | met |
| supply_order_pg_start (own row), EN held high while VCORE ramps: VCORE up to PG | 4 us or more |  | 6.601 us | 5.001 us | extracted blocks | met |
| supply_order_vin_ok_early (own row, H2), VIN_OK high while VIN is below its falling trip | 0 us |  | 0 us | 0 us | extracted blocks | met |
| por_vcore_on (own row), VCORE at which POR_N rises | 0.98 V or less | 0.8863 V | 0.9662 V | 0.7951 V | extracted blocks | met |
| por_delay (own row), POR_N low after a VCORE step | 0.1 us or more | 0.2693 us | 0.3512 us | 0.22 us | extracted blocks | met |
| por_dip_reset (own row), POR_N low after a dip to 0.3 V | 0.05 us or more | 0.1404 us | 0.1383 us | 0.1797 us | extracted blocks | met |
| wake_mismatch_fast (own row), wake_time over 30 samples | 5 us or less |  |  | 4.501 us | extracted blocks | met |
| wake_mismatch_fast_overshoot (own row), over 30 samples | 60 mV or less |  |  | 0.002 mV | extracted blocks | met |
| wake_light_overshoot (own row), wake at 0 and 0.1 mA | 60 mV or less | 0.276 mV | 0.62 mV | 0.001 mV | extracted blocks | met |
| reference_current_pd (own row, G2), VREF's current with every enable low | 0.1 uA or less | 0.00002 uA | 0.00002 uA | 0.00005 uA | extracted blocks | met |
| vin_arrival_pg (own row, G1), PG high with VOUT outside 2 %, VIN arriving, lost and back, 0 and 5.05 mA | 0 us | 0 us | 0 us | 0 us | extracted blocks | met |
| vin_arrival_vin_ok_early (own row, H2), as above | 0 us | 0 us | 0 us | 0 us | extracted blocks | met |
| vin_arrival_overshoot (own row), VOUT peak over settled after each arrival | 60 mV or less | 0.273 mV | 1.017 mV | 0 mV | extracted blocks | met |
| vin_trip_rise (own row, G11), VIN_OK rises on an 8 mV/us ramp | 1.5 V or less | 1.429 V | 1.431 V | 1.426 V | extracted blocks | met |
| vin_trip_fall_margin (own row, G11), falling trip less the VIN where VOUT leaves 2 % at 5 mA, each of 30 samples at 1.5 and 1.8 V | 0 V or more | 0.06929 V | 0.04753 V | 0.07057 V | extracted blocks | met |
| vin_trip_rise_mismatch (own row, H1), rising VIN trip, each of 30 samples at 1.5 and 1.8 V | 1.5 V or less | 1.461 V | 1.464 V | 1.457 V | extracted blocks | met |
| vin_ramp_pg (own row), PG high with VOUT outside 2 %, VIN down to 1.2 V and back at 8 mV/us, 5 mA | 0 us | 0 us | 0 us | 0 us | extracted blocks | met |
| vin_ramp_overshoot (own row), after VIN returns | 60 mV or less | 1.408 mV | 0.232 mV | 2.627 mV | extracted blocks | met |
| vcore_sag_pg (own row, G1 and G12), PG high with VOUT outside 2 %, VCORE sag to 0.65 V and dip to 0.3 V, 0 and 5.05 mA | 0 us | 0 us | 0.2394 us | 0 us | extracted blocks | missed, pending |
| vcore_sag_overshoot (own row), after each return of VCORE | 60 mV or less | 0.242 mV | 0.838 mV | 0.103 mV | extracted blocks | met |
| vin_start_early (own row), VIN_OK high below 1.35 V on VIN ramps of 10 us, 100 us and 1 ms | 0 us | 0 us | 0 us | 0 us | extracted blocks | met |

In the gate row, scripts/gate.py fits the extracted pass device alone and takes the loop's unity-gain frequency from the loop bench on the extracted blocks. The VIN current with VCORE up, the enables high and no load is 211.5 uA at tt, 154.1 uA at slow and 284.6 uA at fast, where the specification bounds it at tt only (supply_order's iin_vcore_up_ua in the sign-off run at commit a275660, with only the pass device, driver and OTA drawn); 138 uA of it is the minimum-current sink on VOUT (doc/notes/crossing-compensation.md). The falling VIN trip over the 30 samples lies between 1.365 and 1.417 V, and VOUT leaves 2 % at 5 mA between 1.267 and 1.309 V (dc bench of the run at a275660). Every operating point comes from ngspice's transient method (review finding G8, doc/notes/operating-point-fallback.md), so signoff notes for each bench that its operating point converged only by the transient fallback.

Three faults are planted in a copy of the project in each run (tests/faults/): Cc joined to x in place of VOUT, which the function bench at tt catches (the loop oscillates, 44 % error at tt in `signoff sim` at commit a275660 with the patch applied); PG set at RELEASE's count, which the sequencer bench catches; and the minimum-current sink removed, which the model bench catches.

Each drawn block also has a configuration of kind analog with DRC, LVS and one row on its extracted netlist alone, and each ends SIGNOFF PASS in .ci/run at commit 2f44df2. The figures in the table come from the runs named below it; the pass configuration also runs its planted guard-ring fault, which LVS catches:

| Configuration | Row | Limit | Worst | DRC, LVS | Area |
|---|---|---|---|---|---|
| signoff/pass.toml | pass_ron, on-resistance at 5 mA | 8 ohm or less | 6.08 ohm (slow, 85 C) | pass | 4163 um2 |
| signoff/driver.toml | driver_g2, output conductance at 5 mA | 15 to 30 mS | 19.06 mS (slow) | pass | 3792 um2 |
| signoff/ota.toml | ota_gain, open-loop gain on its own load | 30 dB or more | 41.0 dB (fast) | pass | 17603 um2 (compact drawing, commit 2e1727b) |
| signoff/bias.toml | bias_core_current, IB_OTA into a diode of the OTA's bias device, -40 and 85 C | 2.6 to 5.6 uA | 2.74 uA (slow, -40 C), 5.34 uA (fast, 85 C) | pass | 4763 um2 |
| signoff/divider.toml | divider_error, ratio error at VOUT, 3 sigma of 30 samples | within +-3.6 mV | -2.17 mV (tt) | pass | 2338 um2 |
| signoff/comp.toml | comp_zero, zero of R_z and C_x | 13 to 23 MHz | 21.40 MHz (fast) | pass | 2631 um2 (Cc of 1.42 pF, commit e2fa229) |
| signoff/ls.toml | ls_delay, delay from IN to OUT of the three shifters into their loads in the top | 10 ns or less | 7.38 ns (slow) | pass | 474 um2 |
| signoff/monitor.toml | monitor_trip_rise and monitor_trip_fall, VIN trips on an 8 mV/us ramp; monitor_chatter, extra VIN_OK edges | 1.47 V or less; 1.34 V or more; 0 | 1.4301 V (slow); 1.3767 V (fast); 0 | pass | 12917 um2 |

The bias and divider rows come from `signoff run -j 1` of each at commit f4f89cd, where the divider's configuration also runs its planted tap fault, which LVS catches, and the compensation's from the same command at commit e2fa229. The three take 9,732 um2 against the floorplan's 9,000 um2 (areas of the runs in .ci/run at 2f44df2), mostly because the divider's units were widened for matching (doc/notes/divider-matching.md).

The level shifter's row comes from `signoff run signoff/ls.toml -j 2` at commit fc9a7cf. The top places the cell three times, 1,422 um2 of the 2,000 um2 that the floorplan gives the shifters and the supply monitor. The monitor's row comes from `signoff run signoff/monitor.toml -j 2` at commit a3c27f6, which also runs its planted hysteresis fault, caught by monitor_chatter. The monitor takes 12,917 um2, so the two together are far over that share (doc/layout.md, "Supply monitor layout").

The layout-rule rows that these configurations once held (LU.b and the wide-metal spacing) were figures of a command that reads no netlist, which signoff refuses by design (review finding G7), so they left. `make rules` measures those rules on the drawn GDS, and `make antenna` runs the kit's antenna deck on each block; both fail on any violation and run in CI, and both count none.

## Required tools

`signoff` is the project's sign-off tool and must be on the PATH. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending). ngspice 45 with XSPICE and d_cosim, Verilator (through ngspice's vlnggen script), Python 3.11 with its venv module and the klayout module, KLayout with its Python (`klayout -zz`), Magic and Netgen for signoff's extraction, OpenVAF for the model, Icarus Verilog (iverilog, vvp) for the reset test, the OpenROAD flow scripts under $FLOW_HOME with Yosys and OpenROAD for the sequencer's flow, GNU make and the IHP SG13G2 kit under $PDK_ROOT are needed as well. signoff supplies the kit's standard cells (sg13g2_buf_1) to the decks from the kit's SPICE by itself, so the configuration does not include that file again, which would define the cells twice. The gate command includes it in its own loop deck.

Every operating point of the benches is ngspice's transient method alone, 10 ns steps for 30 us from the supplies switched on (`optran 0 0 0 10n 30u 0` in signoff/bindr.toml), because Newton, gmin stepping and source stepping fail at slow and the default transient fallback stopped with timestep too small once the supply monitor entered the top. doc/notes/operating-point-fallback.md checks that its result is the DC solution. Two decks run a Newton run first with their own optran line: the gate command's bias servo, whose nodesets need it, and the supply_order bench, whose all-zero start the transient method alone did not pass at slow. The bench's reference carries 2 pF of output capacitance beside its 10 kohm.

## Set-up

Run the function bench at the typical corner, with the sequencer co-simulated (this first draws and extracts every drawn block, whose extracted netlists the top simulates, as `make signoff`, `make mismatch300` and `make crossings` do too):

    make function

Run the tests (this also builds the co-simulation library):

    make test

The test target makes a virtual environment in build/venv that sees the system's packages, and installs pytest and numpy there from PyPI when the system lacks them. pip keeps no cache, so the target works with an empty or unwritable home folder. The gate command, which signoff runs, still takes numpy from the system's python3.

`make signoff` runs the whole sign-off, as CI does after the tests, and `make gate` runs the gate measurement at the slow corner on its own. `make model` compiles the Verilog-A model (`make test` and `make signoff` do it first), and `make flow` takes the sequencer through the stock flow into build/flow. `make mismatch300` runs the dc bench with 300 mismatch samples at the typical corner, which is too long for CI. `make plots` draws the datasheet's curves (doc/plot_*.png) from the benches, outside CI; it installs matplotlib into build/venv.

`make layout` draws every drawn block into build/gds with the kit's PCells, `make rules` measures LU.b and the wide-metal spacing rules on them with scripts/rules.py, and `make antenna` runs the kit's antenna deck on each of them with scripts/antenna.py. Both fail on any violation and run in CI; they are make targets and not sign-off rows, because signoff takes figures only from simulations of a netlist. `signoff run signoff/pass.toml` checks the drawn pass device alone (DRC, LVS, extraction and its on-resistance row), after `make layout`. `make picture` renders the drawn blocks' pictures in doc/ again.

## Corner crossings

signoff/crossings.toml adds the crossings of the specification's ranges to the sign-off configuration as corners of their own. VCORE is low where VIN is low, as in the locked corners.

| Corner | Devices | Passives (res, cap, hbt) | VIN | VCORE | Temperature |
|---|---|---|---|---|---|
| ss_bcs | ss | bcs | 1.5 V | 1.08 V | -40 C |
| ff_wcs | ff | wcs | 1.8 V | 1.32 V | 85 C |
| ff_hot_1v5 | ff | bcs | 1.5 V | 1.08 V | 85 C |
| ss_cold_1v8 | ss | wcs | 1.8 V | 1.32 V | -40 C |

`make crossings` runs the shortest bench of each block (psrr, loop, dc, wake, bias_start, gate, load_step, and vin_ramp for the supply monitor) at these corners and prints signoff's tables, each followed by the figure of every corner. Only dc runs with mismatch, over 30 samples as at the locked corners, and it keeps its own sweep of VIN over 1.5 and 1.8 V. CI does not run this target.

Figures of `make crossings JOBS=8` at commit ba74570, whose circuits are those of the results above, on the extracted blocks (dc with 30 samples, the other benches without mismatch). Every row is met.

| Row | Limit | ss_bcs | ff_wcs | ff_hot_1v5 | ss_cold_1v8 | Status |
|---|---|---|---|---|---|---|
| vout_low, 3 sigma of 30 samples | 1.164 V or more | 1.1819 V | 1.1834 V | 1.1855 V | 1.1804 V | met |
| vout_high, 3 sigma of 30 samples | 1.236 V or less | 1.2184 V | 1.2258 V | 1.2263 V | 1.2182 V | met |
| undershoot, 0.1 to 5 mA in 500 ns | 150 mV or less | 92.4 mV | 146.8 mV | 119.5 mV | 111.7 mV | met (stretch of 100 mV missed at three) |
| phase_margin, nine loads from 0 to 5 mA | 45 deg or more | 60.3 | 60.0 | 58.1 | 61.9 | met |
| inner_loop_margin, nine loads from 0 to 5 mA | 45 deg or more | 46.6 | 52.0 | 51.2 | 48.9 | met |
| psrr_10k at 5 mA | 40 dB or more | 45.5 dB | 47.2 dB | 43.0 dB | 48.9 dB | met |
| psrr_1m at 5 mA | 15 dB or more | 25.4 dB | 27.6 dB | 23.8 dB | 28.5 dB | met (stretch of 25 dB missed at ff_hot_1v5) |
| wake_time, 5 mA | 5 us or less | 4.60 us | 4.50 us | 4.60 us | 4.50 us | met |
| wake_overshoot, 5 mA | 60 mV or less | 0.002 mV | 0.056 mV | 0.001 mV | 0.049 mV | met |
| wake_light_overshoot, 0 and 0.1 mA | 60 mV or less | 1.75 mV | 0.061 mV | 0.039 mV | 0.35 mV | met |
| gate_pole, nine loads from 0 to 5 mA | 1 or more | 18.3 | 21.8 | 18.4 | 21.7 | met |
| bias_startup | 1 us or less | 0.33 us | 0.18 us | 0.46 us | 0.29 us | met |
| vin_trip_rise | 1.5 V or less | 1.453 V | 1.452 V | 1.450 V | 1.454 V | met |
| vin_trip_fall_margin, each of 30 samples | 0 V or more | 0.073 V | 0.060 V | 0.086 V | 0.061 V | met |
| vin_ramp_pg | 0 us | 0 us | 0 us | 0 us | 0 us | met |
| vin_ramp_overshoot | 60 mV or less | 0.19 mV | 2.53 mV | 0.23 mV | 2.45 mV | met |

The undershoot at ff_wcs (146.8 mV against 150) and the inner margin at ss_bcs (46.6 deg against 45) are the closest to their limits; before R_z of 6 kohm and the 138 uA sink they missed with 157.8 mV and 44.2 deg (doc/notes/crossing-compensation.md). With the compact OTA drawn (commit e1803ad) the inner margin at ss_bcs fell to 44.94 deg, and Cc of 1.42 pF in place of 1.5 pF brings it to 47.03 deg, with 143.16 mV of undershoot at ff_wcs, in `signoff sim signoff/crossings.toml` of loop and load_step at commit e2fa229 (doc/notes/compensation-after-drawing.md). With every block drawn and extracted (commit 84a54f6) the same two runs give the same figures. The whole of `make crossings` has not been run again since the table above (commit ba74570), so the table predates the drawn bias, divider, compensation, level shifters and supply monitor, the compact OTA and Cc of 1.42 pF. The first crossings run on the extracted blocks (commit ea3449a) missed wake_overshoot at ss_bcs with 63.7 mV: the soft start is an RC of the kit's passives, fastest with bcs passives, while ss devices slew x slowest. The soft-start capacitor grew from 3 to 3.9 pF (doc/notes/soft-start-crossing.md), which brought it to 49.0 mV at 327ac8c; with the OTA's bias settled before RELEASE (commit 5c6b310, doc/notes/wake-light-load.md) it is 0 mV. In that run the psrr operating point at ss_bcs also failed, and at 327ac8c it converged through ngspice's transient fallback (doc/notes/operating-point-fallback.md).

## Slow devices at 85 C

signoff/hot.toml, run in CI, adds the corner ss_hot_1v5: ss devices, wcs resistors, capacitors and HBTs, VIN 1.5 V, VCORE 1.08 V and 85 C, which the locked corners and the crossings above do not visit. The input pair's VSG falls with temperature there, and the bias starts slowest. Figures of `signoff run signoff/hot.toml` in .ci/run at commit 2f44df2, extracted blocks, no mismatch:

| Row | Limit | ss_hot_1v5 | Status |
|---|---|---|---|
| psrr_10k at 5 mA | 40 dB or more | 35.96 dB | missed, pending (out of reach after three attempts) |
| psrr_1m at 5 mA | 15 dB or more | 20.15 dB | met |
| undershoot, 0.1 to 5 mA in 500 ns | 150 mV or less | 157.67 mV | missed, pending (out of reach after three attempts) |
| wake_time, 5 mA, EN with a CLK edge and 2 ns after one | 5 us or less | 4.899 us | met |
| wake_overshoot, as above | 60 mV or less | 0.136 mV | met |

At 5 mA the OTA's x-side input device leaves saturation and the signal mirror's r_o carries VIN into x, which sets the 10 kHz rejection; the load-step dip is deepest where x must climb furthest on the 2 uA fixed tail. A cascoded signal mirror with a 56 um pair, a 4 uA fixed tail and Cc of 1.35 pF met both rows and missed vin_trip_fall_margin and vin_arrival_pg at the locked corners, and two larger mirrors missed the inner loop margin (doc/notes/psrr-ss-hot.md, doc/notes/undershoot-ss-hot.md). The wake row holds with EN at either phase since EN_BIAS and EN_OTA are the second flip-flops of their synchronisers (doc/notes/wake-en-phase.md).

## Operation

| Event | Clock cycles | Time after EN at 10 MHz (tt / slow / fast, EN with a CLK edge, 5 mA) |
|---|---|---|
| EN rises, taken by two synchronising flip-flops | 2 after EN | 0.2 us |
| EN_BIAS, the second of them: bias start-up, then the VIN comparator | 0 | 0.2 us |
| VIN_OK rises (VIN present, comparator settled), taken by two synchronising flip-flops | | 0.1 to 0.2 us before EN_OTA |
| EN_OTA, the second of them; x held at VSS while the OTA's bias settles | 2 after VIN_OK | 0.7 / 0.9 / 0.6 us |
| RELEASE, clamps off, soft start of the reference (390 ns RC) | 12 after EN_OTA | 1.9 / 2.1 / 1.8 us |
| PG | 38 after EN_OTA | 4.5 / 4.7 / 4.4 us |

EN is sampled by CLK, so every time is up to one clock period later when EN arrives just after a CLK edge. PG's and RELEASE's times are pg_time and release_time of the wake bench at 5 mA in the sign-off run named under Results; EN_OTA's follow from them by the count, 3.8 us before PG.

The count holds at zero after EN_BIAS until VIN_OK has passed its synchroniser. EN falling clears every output at once. The gate clamp then holds the pass gate at VIN, and VOUT decays through the divider and the load. The wake figures hold from a discharged VOUT. At light load, EN raised again before VOUT has decayed makes VOUT overshoot, beyond 60 mV at the slow corner when EN was low only briefly. VIN_OK falling (VIN below about 1.38 V) clears EN_OTA, RELEASE, PG and the count at once and leaves EN_BIAS high, so the soft start and the count run again when VIN returns above about 1.43 V. PG falls before VOUT leaves the 2 % band for VIN falls up to 0.15 V/us at the tt, slow and fast corners. With slow devices at 85 C and VIN 1.5 V, a 0.15 V/us fall lets VOUT leave the band before PG falls. Faster falls let VOUT leave the band first at tt as well, by 80 ns at 0.3 V/us and 5 mA (signoff/pending, pg_fast_vin_fall).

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
| bindr_divider | 12 rppd units of 9.8 kohm (1.5 um wide) and two dummies, 7 over 5 |
| bindr_comp | compensation: Cc (1.42 pF, CC to VOUT), C_x (1.5 pF) and R_z (6 kohm) from X |
| bindr_ls | level shifter: lv input inverter on VCORE, hv PMOS latch with hv NMOS pull-downs, inverters on VIN to OUT and OUTB; RST forces OUT low |
| bindr_monitor | supply monitor of both rails: the VCORE power-on reset (thick-oxide detector with hysteresis, starved delay, inverters into POR_N), RST for the shifters, and the VIN comparator (37 rhigh units with hysteresis by a shorted unit, a symmetrical hv OTA on 1 uA, and VIN_OK from a NOR in VCORE of its decision and the reset) |
| bindr | the top: the blocks, three level shifters and 13 cap_cmim of 7.7 pF. bindr_core holds them with the two loop-break points (FB, CC) as port pairs, which bindr joins |

The sequencer is rtl/bindr_seq.sv. In the wake, function, supply_order, vin_arrival, vin_ramp and vcore_sag benches it is co-simulated through rtl/bindr_seq_cosim.sv, which `make cosim` compiles into build/bindr_seq_cosim.so; its pins are read against half its own rail (benches/seq_cosim.inc). Its own benches are command benches without corners: `sequencer` (scripts/sequencer_bench.py) co-simulates it with the Verilog-A model, whose VIN_OK follows a VIN with dips, and counts failures of its order, its counts, the hold until VIN_OK and the counts after its synchroniser, the clear when VIN_OK falls, PG against VOUT at all times, the clear on EN low and the power-on reset; `sequencer_reset` (scripts/sequencer_reset.py) runs the RTL in Icarus from power-up with EN and VIN_OK each tied low and high, and counts unknown outputs; `sequencer_flow` (scripts/seq_flow.sh, `make flow`) takes it through the kit's stock ORFS flow with sg13g2_stdcell at the slow and fast corners with a 5 % derate (doc/notes/sequencer-flow.md).

## Model

model/bindr.va is the regulator's Verilog-A model (module bindr_model, with the ports of the transistor top), compiled by OpenVAF into build/bindr_model.osdi by `make model`: output impedance with two poles and a zero whose values follow the pass current, supply rejection with its pole, dropout through the pass device's on-resistance, quiescent and ground current, EN as a smooth product of the three enables, and the supply monitor's POR_N and VIN_OK as smooth steps of VCORE and VIN (no hysteresis, since the model is continuous). The `model` command bench (scripts/model.py, fits in scripts/model_fit.py) fits it at each corner to runs of the extracted blocks and compares its load step with the transistors' (doc/notes/model.md).

## Gate measurement

scripts/gate.py drives bindr_pass common source with its drain at AC ground in an ngspice .ac run, fits Z_in = R_g + 1/(j w C_gg_eff) as in *Analog Circuit Design: MOST RF Circuits, Sigma-Delta Converters and Translinear Circuits* (Sansen, van de Plassche, Huijsing, eds., 1996), chapter "RF modelling of MOSFETs", section "Common source-bulk configuration", and prints the lumped gate beside a five-section RC ladder of one finger. Under signoff it also runs the loop bench and prints pole_ratio, the gate pole from the driver's output resistance plus R_g against C_gg_eff, over the loop's unity-gain frequency, at the loop bench's nine loads from 0 to 5 mA. The fitted series resistance holds the channel and well loss behind C_gg_eff as well as the gate resistance, so it is 3 to 12 times the kit's gate resistor.

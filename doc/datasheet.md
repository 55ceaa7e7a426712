# BINDR: 1.2 V capless low-dropout regulator for IHP SG13G2

Reference manual of the hard macro. Every figure names the run that made it and whether it comes from the Verilog-A model, the schematic or the extracted layout. "Extracted blocks" means that the pass device, the driver and the OTA are simulated from Magic's extraction of their drawn layout (capacitance only, fingers merged by scripts/merge_fingers.py), while the bias, the divider, the level shifters, the power-on reset, Cc, C_x and the output capacitors are simulated from their schematic; no top-level layout is drawn.

## Function

BINDR turns VIN (1.5 to 1.8 V) into a 1.200 V rail for the LNA and VCO of a radio transceiver, for loads from 0 to 5 mA, with 100 pF of on-chip cap_cmim (13 units of 7.7 pF) as its only output capacitor. The error amplifier compares VREF (0.5 V, from a source of about 10 kohm) with 5/12 of VOUT from an rppd divider. It drives a PMOS-diode-loaded NMOS common-source driver, whose diode and the 2.4 mm hv PMOS pass device form a current mirror of ratio 8. A sense PMOS returns 1/240 of the pass current to the OTA as a load-adaptive bias. Cc (1.5 pF) from VOUT into the OTA's cascoded CC node sets the loop's dominant pole. A wake-up sequencer on the 1.2 V core rail (VCORE) enables the bias, then the OTA, then releases the pass-gate and x clamps, and asserts PG after a fixed count of a 10 MHz clock. With EN low the regulator draws under 2 uA from VIN and VOUT decays through the divider and the load.

Every device on VIN is sg13_hv. The range of use is VIN 1.5 to 1.8 V, VCORE 1.08 to 1.32 V and -40 to 85 C.

## Ports

| Port | Domain | Direction | Function |
|---|---|---|---|
| VIN | 1.5 to 1.8 V | supply | supply of the regulator |
| VSS | 0 V | supply | ground |
| VOUT | 1.200 V | output | regulated output, 0 to 5 mA |
| VREF | 0.5 V | input | reference, from a source of about 10 kohm |
| VCORE | 1.08 to 1.32 V | supply | core rail of the sequencer, the power-on reset and the level shifters' inputs |
| CLK | VCORE | input | sequencer clock, 10 MHz |
| EN | VCORE | input | enable; low clears the sequencer at once |
| PG | VCORE | output | power good, high once the wake-up count has run and while VIN and VCORE are present |
| POR_N | VCORE | output | power-on reset of VCORE, to the sequencer's asynchronous clear |
| VIN_OK | VCORE | output | VIN present, from the VIN comparator, to the sequencer |

EN_BIAS, EN_OTA and RELEASE run from the sequencer to the regulator on VCORE through buffers and level shifters.

## Operating sequence

| Event | Clock cycles | Time after EN at 10 MHz (wake bench, tt / slow / fast) |
|---|---|---|
| EN rises, synchronised by two flip-flops | 2 after EN | 0.2 us |
| EN_BIAS, bias start-up and the VIN comparator | 0 | 0.2 us |
| VIN_OK rises, synchronised by two flip-flops | 2 after VIN_OK | 0.6 to 0.7 us |
| EN_OTA, x held at VSS while the OTA's bias settles | 0 after the synchroniser | 0.7 / 0.8 / 0.7 us |
| RELEASE, clamps off, soft start of the reference (390 ns RC) | 12 | 1.9 / 2.0 / 1.9 us |
| PG | 38 | 4.5 / 4.6 / 4.5 us |

The times are read from the wake bench's waveforms at commit 11492a0 (`signoff sim`, extracted blocks). EN falling clears every output at once; the gate clamp then holds the pass gate at VIN, and VOUT decays through the divider and the load.

The supply monitor (bindr_monitor) takes both supply decisions. Its power-on reset drives the sequencer's asynchronous clear beside EN: it holds the flip-flops cleared until VCORE has passed 0.76 V (fast) to 0.93 V (slow) for a further 0.19 to 0.29 us, and clears them again when VCORE falls below 0.47 to 0.73 V (por bench). EN may therefore be tied high. POR_N, inverted in the VIN domain, also forces the three level shifters' outputs low, so it is the only VCORE decision in the macro. Its VIN comparator reads VIN against VREF by the ratio of an rhigh divider and trips near 1.45 V rising and 1.40 V falling. The count holds at zero after EN_BIAS until VIN_OK has passed its synchroniser, and VIN_OK falling clears EN_OTA, RELEASE, PG and the count at once while EN_BIAS stays high, so the soft start and the count run again when VIN returns. The supply order is free: with VCORE missing or low the regulator draws under 2 uA from VIN, and with VIN missing PG stays low (rows supply_order_*, vin_arrival_*, vcore_sag_*).

PG falls before VOUT leaves 1.200 V +-2 % for VIN falls up to 0.3 V/us. The comparator lags about 0.15 us, so a faster fall lets VOUT leave the band first, by up to 0.12 us at 0.6 V/us (open item).

The sequencer is synthesisable SystemVerilog (rtl/bindr_seq.sv): two synchronising flip-flops, a 6-bit count and four output flip-flops. Through the kit's stock flow (sequencer_flow bench in the sign-off run at 2b517d9) it is 51 sg13g2_stdcell cells, 12 of them flip-flops, with 996 um2 of cell area, routed with no violation.

## Electrical characteristics

Binding and own rows from `signoff run signoff/bindr.toml` at commit 2b517d9, whose last line is SIGNOFF PASS. Corners: tt (tt devices, VIN 1.65 V, VCORE 1.2 V, 27 C), slow (ss, 1.5 V, 1.08 V, -40 C, wcs passives), fast (ff, 1.8 V, 1.32 V, 85 C, bcs passives). Each figure is the worst over the loads and points its bench visits. Source: E = extracted blocks (pass device, driver and OTA from their layout, the rest schematic), S = schematic, M = Verilog-A model, L = logic (RTL, or the routed sequencer).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VOUT lowest, 0 to 5 mA, VIN 1.5 and 1.8 V, 3 sigma of 30 samples (vout_low) | 1.164 V or more | 1.1787 V | 1.1768 V | 1.1813 V | E |
| VOUT highest, as above (vout_high) | 1.236 V or less | 1.2226 V | 1.2187 V | 1.2273 V | E |
| Undershoot, 0.1 to 5 mA in 500 ns (undershoot) | 150 mV or less | 140.4 mV | 143.1 mV | 141.2 mV | E |
| Undershoot, stretch | 100 mV or less | 140.4 mV | 143.1 mV | 141.2 mV | E, missed |
| Phase margin, 0 to 5 mA | 45 deg or more | 52.4 deg | 56.4 deg | 48.4 deg | E |
| Inner (Cc) loop margin, 0 to 5 mA | 45 deg or more | 53.7 deg | 54.1 deg | 52.3 deg | E |
| PSRR at 10 kHz, 5 mA | 40 dB or more | 47.2 dB | 44.6 dB | 48.1 dB | E |
| PSRR at 1 MHz, 5 mA | 15 dB or more | 25.9 dB | 22.7 dB | 27.4 dB | E |
| PSRR at 1 MHz, stretch | 25 dB or more | 25.9 dB | 22.7 dB | 27.4 dB | E, missed at slow |
| Wake time, EN to VOUT within 2 % with PG, 5 mA | 5 us or less | 4.20 us | 4.20 us | 4.20 us | E |
| Wake overshoot, 5 mA | 60 mV or less | 0.005 mV | 0.024 mV | 0.001 mV | E |
| Wake overshoot, no load and 0.1 mA | 60 mV or less | 1.58 mV | 1.18 mV | 1.43 mV | E |
| Wake over 30 mismatch samples, time and overshoot | 5 us, 60 mV | | | 4.20 us, 0.001 mV | E |
| Quiescent current, no load (bound at tt) | 220 uA or less | 164.1 uA | | | E |
| Power-down current (bound at fast, 85 C) | 2 uA or less | | | 0.285 uA | E |
| Gate pole over loop UGF, 0 to 5 mA (bound at slow) | 1 or more | | 20.1 | | E |
| Whole sequence, settled VOUT error with PG high (function) | 3 % or less | 0.44 % | 0.76 % | 0.63 % | E |
| Bias start-up | 1 us or less | 0.12 us | 0.14 us | 0.21 us | E |
| VIN current with VCORE low / lost | 2 uA or less | | 0.0012 / 0.0053 uA | 0.027 / 0.030 uA | E |
| VOUT with VCORE lost | 0.1 V or less | | 0.051 V | 0.020 V | E |
| EN held high while VCORE ramps: VCORE up to PG | 4 us or more | | 6.10 us | 4.60 us | E and S (POR) |
| POR_N rises at VCORE | 0.98 V or less | 0.851 V | 0.934 V | 0.758 V | S |
| POR_N low after a VCORE step / after a dip to 0.3 V | 0.1 us / 0.05 us or more | 0.229 / 0.121 us | 0.292 / 0.118 us | 0.188 / 0.927 us | S |
| Model undershoot against the transistors | 20 mV or less | 6.2 mV | 14.3 mV | 13.3 mV | M against E |
| Sequencer bench failures (RTL with the model) | 0 | 0 | | | L, M |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | L |
| Routing violations, stock flow with sg13g2_stdcell | 0 | 0 | | | L (routed) |
| Setup / hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 78.97 / 0.127 ns | | | L (routed) |

Further figures, bound by no row:

| Figure | tt | slow | fast | Source and run |
|---|---|---|---|---|
| Nominal VOUT, 0 to 5 mA, VIN 1.5 and 1.8 V, no mismatch | 1.1939 to 1.2047 V | 1.1914 to 1.2011 V | 1.1971 to 1.2094 V | E, `signoff sim signoff/bindr.toml dc --samples 0 --at vdd=1.5,1.8` on the circuits of 5c6b310 |
| Quiescent current, no load | 164.1 uA | 120.0 uA | 220.0 uA | E, `signoff sim ... quiescent --samples 0` on the circuits of 5c6b310 |
| VOUT peak after a 5 to 0.1 mA release | 1.294 V | 1.288 V | 1.298 V | E, load_step in CI at 0b96dea |
| Pass device on-resistance at 5 mA | 4.22 ohm | 5.04 ohm | 3.66 ohm | E, model bench at 2b517d9 (pass device alone, gate to VSS through 10 kohm) |
| Loop crossover, 0 to 5 mA | 1.25 to 5.5 MHz | 1.03 to 4.4 MHz | 1.55 to 6.4 MHz | E, loop bench, `signoff sim` on the circuits of 5c6b310 |
| OTA open-loop gain on its own load | 44.2 dB | 45.2 dB | 41.0 dB | E, `signoff run signoff/ota.toml` at 5c6b310 |

## Model

model/bindr.va (module bindr_model, the transistor top's ports) is fitted at each corner by the model bench to runs of the extracted blocks. Fitted values at 2b517d9 (M; doc/notes/model.md gives the equations):

| Parameter | tt | slow | fast |
|---|---|---|---|
| Output capacitance | 98.1 pF | 108.1 pF | 88.6 pF |
| DC output resistance at 0.2 / 5.1 mA | 9.30 / 0.904 ohm | 10.97 / 0.875 ohm | 9.21 / 0.980 ohm |
| First pole at 0.2 / 5.1 mA | 38.6 / 61.6 kHz | 42.8 / 49.9 kHz | 44.0 / 77.0 kHz |
| Second pole at 0.2 / 5.1 mA | 13.9 / 66.9 MHz | 12.7 / 62.1 MHz | 15.4 / 70.4 MHz |
| Zero at 0.2 / 5.1 mA | 1.80 / 6.40 MHz | 1.48 / 4.96 MHz | 2.29 / 7.90 MHz |
| Worst error of the impedance fit, 0.2 / 5.1 mA | 7.5 / 16.1 % | 6.7 / 14.5 % | 8.8 / 19.3 % |
| Dropout resistance | 4.22 ohm | 5.04 ohm | 3.66 ohm |
| Quiescent current, no load | 165.9 uA | 121.9 uA | 221.6 uA |
| PSRR at 10 kHz, model / transistors | 46.4 / 47.2 dB | 44.8 / 44.6 dB | 46.5 / 48.1 dB |
| PSRR at 1 MHz, model / transistors | 22.3 / 25.9 dB | 19.0 / 22.7 dB | 24.2 / 27.4 dB |
| Undershoot, model / transistors | 146.6 / 140.4 mV | 128.8 / 143.1 mV | 154.4 / 141.2 mV |

The soft start's time constant (300 ns) is the design's value, not fitted, and the model's wake-up has not been compared with the transistors'. The model's 1 MHz rejection is 3.2 to 3.7 dB below the transistors'.

## Curves

The plots are generated by scripts/plots.py (`make plots`), which runs the benches through `signoff sim` on the extracted blocks without mismatch and reads one curve from each run; each plot names the commit that made it.

![Load step](plot_load_step.png)

![Supply rejection](plot_psrr.png)

![Loop gain and phase at 0.1 and 5 mA](plot_loop.png)

![Wake-up sequence](plot_wake.png)

## Drawn blocks

| Block | Size | Area | Made of |
|---|---|---|---|
| bindr_pass | 67.16 by 61.98 um | 4163 um2 | 12 rfpmosHV of 20 fingers of 10 um by 0.45 um, every finger contacted at both ends |
| bindr_driver | 71.03 by 53.38 um | 3792 um2 | nmosHV common source, rppd degeneration, pmosHV and rfpmosHV mirror diode and sense device |
| bindr_ota | 634.69 by 99.93 um | 63425 um2 | common-centroid hv PMOS input pair in its own well, interdigitated sinks and mirror, 3.9 pF soft-start cap_cmim |

Areas from `signoff run` of signoff/pass.toml, driver.toml and ota.toml (.ci/run on a clean clone of commit 0b96dea), which also pass DRC and LVS on each block. The area is reported and not bound. The output capacitors (13 cap_cmim of 71.6 um square, about 0.067 mm2), Cc and C_x, the bias, divider, level shifters and the sequencer are not drawn.

![bindr_pass](bindr_pass.png)

![bindr_driver](bindr_driver.png)

![bindr_ota](bindr_ota.png)

## Open items

- At slow the loop, load_step, psrr and bias_start benches reach their operating point only through ngspice's transient fallback (review findings F3 and N2; three attempts in doc/notes/operating-point-fallback.md). Their figures agree within 0.05 dB across the option sets tried.
- The stretch rows are missed: undershoot 140 to 143 mV against 100 mV, and PSRR at 1 MHz 22.7 dB at slow against 25 dB.
- The layout-rule rows (LU.b and wide-metal spacing) of the three drawn blocks are measured by `make rules` (no violation) because the sign-off command cannot run the project's rule script in a configuration of kind analog; they stand in signoff/pending with a 'tool:' reason.
- No top-level layout is drawn, and the bias, divider, level shifters, power-on reset and sequencer are not drawn.

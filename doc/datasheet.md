# BINDR: 1.2 V capless low-dropout regulator for IHP SG13G2

Reference manual of the hard macro. Every figure names the run that made it and whether it comes from the Verilog-A model, the schematic or the extracted layout. "Extracted blocks" means that every leaf block (the pass device, the driver, the OTA, the bias, the divider, the compensation with Cc, C_x and R_z, the three level shifters and the supply monitor) is simulated from Magic's extraction of its own drawn layout (capacitance only, fingers merged by scripts/merge_fingers.py), while the wiring between the blocks and the 100 pF output capacitor are not drawn and the capacitor is simulated from its schematic. No core layout is assembled yet.

## Function

BINDR turns VIN (1.5 to 1.8 V) into a 1.200 V rail for the LNA and VCO of a radio transceiver, for loads from 0 to 5 mA, with 100 pF of on-chip cap_cmim (13 units of 7.7 pF) as its only output capacitor. The error amplifier compares VREF (0.5 V, from a source of about 10 kohm) with 5/12 of VOUT from an rppd divider. It drives a PMOS-diode-loaded NMOS common-source driver, whose diode and the 2.4 mm hv PMOS pass device form a current mirror of ratio 8. A sense PMOS returns 1/240 of the pass current to the OTA as a load-adaptive bias. Cc (1.42 pF) from VOUT into the OTA's cascoded CC node sets the loop's dominant pole, C_x (1.5 pF behind 6 kohm) puts a zero into the inner loop through Cc, and a 138 uA sink keeps the pass device's minimum current. A supply monitor judges both rails: a power-on reset on VCORE and a comparator that reads VIN against VREF by ratio. A wake-up sequencer on the 1.2 V core rail (VCORE) enables the bias, waits for VIN, enables the OTA, releases the pass-gate and x clamps, and asserts PG after a fixed count of a 10 MHz clock. With EN low the regulator draws under 2 uA from VIN and VOUT decays through the divider and the load.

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

EN_BIAS, EN_OTA and RELEASE run from the sequencer to the regulator on VCORE through buffers and level shifters. They must come from the sequencer, which holds EN_OTA and RELEASE until VIN_OK and spaces them by its count. Driven high together while VIN ramps from 0 V in 10 us into 5 mA, they skip the soft start, and VOUT peaks 59.1, 104.0 and 12.8 mV over its settled value at tt, slow and fast, and 130.4 mV at ss devices with 1.8 V and -40 C (enables_together bench, `signoff sim signoff/bindr.toml enables_together --corner tt,slow,fast` and `signoff sim signoff/crossings.toml enables_together --corner ss_cold_1v8` on the tree of commit e6a1ad7, extracted blocks, without mismatch). On the tree of commit 75cd83f, with only the pass device, the driver and the first OTA extracted and Cc of 1.5 pF, the same runs gave 12.3, 67.4, 6.2 and 103.9 mV. Which of the changes since then raised the peaks was not traced.

## Operating sequence

| Event | Clock cycles | Time after EN at 10 MHz (tt / slow / fast, EN with a CLK edge, 5 mA) |
|---|---|---|
| EN rises, taken by two synchronising flip-flops | 2 after EN | 0.2 us |
| EN_BIAS, the second of them: bias start-up, then the VIN comparator | 0 | 0.2 us |
| VIN_OK rises (VIN present, comparator settled), taken by two synchronising flip-flops | | 0.1 to 0.2 us before EN_OTA |
| EN_OTA, the second of them; x held at VSS while the OTA's bias settles | 2 after VIN_OK | 0.7 / 0.9 / 0.6 us |
| RELEASE, clamps off, soft start of the reference (390 ns RC) | 12 after EN_OTA | 1.9 / 2.1 / 1.8 us |
| PG | 38 after EN_OTA | 4.5 / 4.7 / 4.4 us |

EN is sampled by CLK, so every time is up to one clock period later when EN arrives just after a CLK edge. PG's and RELEASE's times are pg_time and release_time of the wake bench at 5 mA in the sign-off run named under Electrical characteristics; EN_OTA's follow from them by the count, 3.8 us before PG. EN falling clears every output at once; the gate clamp then holds the pass gate at VIN, and VOUT decays through the divider and the load. The wake figures hold from a discharged VOUT. At light load, EN raised again before VOUT has decayed makes VOUT overshoot, beyond 60 mV at the slow corner when EN was low only briefly.

The supply monitor (bindr_monitor) takes both supply decisions. Its power-on reset drives the sequencer's asynchronous clear beside EN: it holds the flip-flops cleared until VCORE has passed 0.76 V (fast) to 0.93 V (slow) for a further 0.19 to 0.29 us, and clears them again when VCORE falls below 0.47 to 0.73 V (por bench). EN may therefore be tied high. POR_N, inverted in the VIN domain, also forces the three level shifters' outputs low, so it is the only VCORE decision in the macro. Its VIN comparator reads VIN against VREF by the ratio of an rhigh divider and trips near 1.423 V rising and 1.385 V falling, and VIN_OK stays low while POR_N is low. The count holds at zero after EN_BIAS until VIN_OK has passed its synchroniser, and VIN_OK falling clears EN_OTA, RELEASE, PG and the count at once while EN_BIAS stays high, so the soft start and the count run again when VIN returns. The supply order is free: with VCORE missing or low the regulator draws under 2 uA from VIN, and with VIN missing PG stays low (rows supply_order_*, vin_arrival_*, vcore_sag_*).

PG falls before VOUT leaves the 2 % band for VIN falls up to 0.15 V/us at the tt, slow and fast corners. With slow devices at 85 C and VIN 1.5 V, a 0.15 V/us fall lets VOUT leave the band before PG falls. The drawn comparator lags about 0.26 us at tt, so a faster fall lets VOUT leave the band first there as well, by 80 ns at 0.3 V/us and 5 mA (open item).

The sequencer is synthesisable SystemVerilog (rtl/bindr_seq.sv): two synchronisers of two flip-flops each, whose second flip-flops drive EN_BIAS and EN_OTA, a 6-bit count and two output flip-flops for RELEASE and PG. Through the kit's stock flow (`make flow` at commit 2f44df2) it is 52 sg13g2_stdcell cells, routed with no violation.

## Electrical characteristics

Binding and own rows from the spec stage of `signoff run signoff/bindr.toml` in .ci/run on a clean clone at commit 2f44df2 (43 of 44 items passed, and the three planted faults caught), each figure the worst at its corner over the loads, points and samples of its bench. vcore_sag_pg misses at slow and stands in the open items. Corners: tt (tt devices, VIN 1.65 V, VCORE 1.2 V, 27 C), slow (ss, 1.5 V, 1.08 V, -40 C, wcs passives), fast (ff, 1.8 V, 1.32 V, 85 C, bcs passives). Each figure is the worst over the loads and points its bench visits. Source: E = extracted blocks (every leaf block from its own layout, the output capacitors schematic), S = schematic, M = Verilog-A model, L = logic (RTL, or the routed sequencer).

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| VOUT lowest, 0 to 5 mA, VIN 1.5 and 1.8 V, 3 sigma of 30 samples (vout_low) | 1.164 V or more | 1.181 V | 1.179 V | 1.184 V | E |
| VOUT highest, as above (vout_high) | 1.236 V or less | 1.215 V | 1.211 V | 1.22 V | E |
| Undershoot, 0.1 to 5 mA in 500 ns (undershoot) | 150 mV or less | 115.2 mV | 119.3 mV | 110.4 mV | E |
| Undershoot, stretch | 100 mV or less | 115.2 mV | 119.3 mV | 110.4 mV | E, missed |
| Phase margin, nine loads from 0 to 5 mA | 45 deg or more | 58.83 deg | 61.95 deg | 55.97 deg | E |
| Inner (Cc) loop margin, nine loads from 0 to 5 mA | 45 deg or more | 49.93 deg | 50.95 deg | 48.91 deg | E |
| PSRR at 10 kHz, 5 mA | 40 dB or more | 47.1 dB | 44.45 dB | 48 dB | E |
| PSRR at 1 MHz, 5 mA | 15 dB or more | 25.78 dB | 23.14 dB | 26.85 dB | E |
| PSRR at 1 MHz, stretch | 25 dB or more | 25.78 dB | 23.14 dB | 26.85 dB | E, missed at slow |
| Wake time, EN to VOUT within 2 % with PG, 5 mA | 5 us or less | 4.501 us | 4.701 us | 4.400 us | E |
| Wake overshoot, 5 mA | 60 mV or less | 0.01 mV | 0.078 mV | 0.001 mV | E |
| Wake overshoot, no load and 0.1 mA | 60 mV or less | 0.276 mV | 0.62 mV | 0.001 mV | E |
| Wake over 30 mismatch samples, time and overshoot | 5 us, 60 mV |  |  | 4.501 us / 0.001 mV | E |
| Quiescent current, no load (bound at tt) | 220 uA or less | 211.5 uA |  |  | E |
| Power-down current (bound at fast, 85 C) | 2 uA or less |  |  | 0.1189 uA | E |
| VREF current with every enable low | 0.1 uA or less | 0.00002 uA | 0.00002 uA | 0.00005 uA | E |
| Gate pole over loop UGF, nine loads (bound at slow) | 1 or more |  | 22.11 |  | E |
| Whole sequence, settled VOUT error with PG high (function) | 3 % or less | 0.4486 % | 0.9763 % | 0.5975 % | E |
| Bias start-up | 1 us or less | 0.2208 us | 0.3053 us | 0.2673 us | E |
| VIN current with VCORE low / lost | 2 uA or less |  | 0.00054 / 0.004825 uA | 0.02764 / 0.02995 uA | E |
| VOUT with VCORE low or lost | 0.1 V or less |  | 0.04704 V | 0.01931 V | E |
| EN held high while VCORE ramps: VCORE up to PG | 4 us or more |  | 6.601 us | 5.001 us | E |
| POR_N rises at VCORE | 0.98 V or less | 0.8863 V | 0.9662 V | 0.7951 V | E |
| POR_N low after a VCORE step / after a dip to 0.3 V | 0.1 us / 0.05 us or more | 0.2693 / 0.1404 us | 0.3512 / 0.1383 us | 0.22 / 0.1797 us | E |
| VIN arriving in 10 us, lost and back, 0 and 5.05 mA: PG high with VOUT outside 2 % / VOUT peak over settled | 0 us / 60 mV or less | 0 us / 0.273 mV | 0 us / 1.017 mV | 0 us / 0 mV | E |
| VIN_OK rises on an 8 mV/us ramp | 1.5 V or less | 1.429 V | 1.431 V | 1.426 V | E |
| Falling VIN trip less the VIN where VOUT leaves 2 % at 5 mA, each of 30 samples, VIN 1.5 and 1.8 V | 0 V or more | 0.06929 V | 0.04753 V | 0.07057 V | E |
| Rising VIN trip, each of 30 samples, VIN 1.5 and 1.8 V (vin_trip_rise_mismatch) | 1.5 V or less | 1.461 V | 1.464 V | 1.457 V | E |
| VIN_OK high while VIN is below its falling trip, VIN arriving and supply orders (vin_arrival_vin_ok_early, supply_order_vin_ok_early) | 0 us | 0 us | 0 us / 0 us | 0 us / 0 us | E |
| VIN down to 1.2 V and back at 8 mV/us, 5 mA: PG high with VOUT outside 2 % / VOUT peak over settled | 0 us / 60 mV or less | 0 us / 1.408 mV | 0 us / 0.232 mV | 0 us / 2.627 mV | E |
| VCORE sag to 0.65 V and dip to 0.3 V, 0 and 5.05 mA: PG high with VOUT outside 2 % / VOUT peak over settled | 0 us / 60 mV or less | 0 us / 0.242 mV | 0.2394 us / 0.838 mV | 0 us / 0.103 mV | E, missed at slow (pending) |
| VIN_OK high below 1.35 V, VIN ramps of 10 us, 100 us and 1 ms | 0 us | 0 us | 0 us | 0 us | E |
| Model undershoot against the transistors | 20 mV or less | 4.52 mV | 15.54 mV | 2.53 mV | M against E |
| Sequencer bench failures (RTL with the model) | 0 | 0 | | | L, M |
| Unknown outputs after reset (Icarus) | 0 | 0 | | | L |
| Routing violations, stock flow with sg13g2_stdcell | 0 | 0 | | | L (routed) |
| Setup / hold slack, slow and fast Liberty, 5 % derate | 0 ns or more | 78.78 / 0.1263 ns | | | L (routed) |

Further figures, bound by no row, from the sign-off run at commit a275660 unless named, where only the pass device, the driver and the first OTA were extracted and the rest was schematic. They have not been run again on the drawn blocks:

| Figure | tt | slow | fast | Source and run |
|---|---|---|---|---|
| VIN current, no load, enables high | 211.5 uA | 154.1 uA | 284.6 uA | E, supply_order bench (iin_vcore_up_ua) |
| VIN comparator's falling trip, no mismatch / over 30 samples | 1.397 / 1.366 to 1.416 V | 1.397 / 1.365 to 1.414 V | 1.396 / 1.366 to 1.417 V | E, vin_ramp and dc benches |
| VIN at which VOUT leaves 2 % at 5 mA, over 30 samples | 1.267 to 1.285 V | 1.281 to 1.309 V | 1.267 to 1.282 V | E, dc bench |
| VOUT peak after a 5 to 0.1 mA release | 1.280 V | 1.276 V | 1.282 V | E, load_step bench |
| Pass device on-resistance at 5 mA | 4.22 ohm | 5.04 ohm | 3.66 ohm | E, model bench (pass device alone, gate to VSS through 10 kohm) |
| Loop crossover, nine loads from 0 to 5 mA | 1.39 to 5.6 MHz | 1.13 to 4.6 MHz | 1.75 to 6.7 MHz | E, loop bench |
| OTA open-loop gain on its own load | 44.2 dB | 45.2 dB | 41.0 dB | E, `signoff run signoff/ota.toml` at ba74570 |

## Model

model/bindr.va (module bindr_model, the transistor top's ports) is fitted at each corner by the model bench to runs of the extracted blocks. Fitted values in the sign-off run at a275660 (M; doc/notes/model.md gives the equations). The light and heavy points carry 0.21 to 0.30 mA and 5.13 to 5.23 mA of pass current.

| Parameter | tt | slow | fast |
|---|---|---|---|
| Output capacitance | 97.0 pF | 107.1 pF | 87.5 pF |
| DC output resistance, light / heavy | 8.20 / 0.904 ohm | 9.83 / 0.876 ohm | 7.83 / 0.981 ohm |
| First pole, light / heavy | 44.7 / 70.6 kHz | 48.3 / 56.5 kHz | 50.9 / 89.1 kHz |
| Second pole, light / heavy | 17.1 / 53.5 MHz | 15.7 / 49.7 MHz | 18.8 / 57.0 MHz |
| Zero, light / heavy | 1.80 / 5.44 MHz | 1.47 / 4.23 MHz | 2.30 / 6.81 MHz |
| Worst error of the impedance fit, light / heavy | 9.8 / 18.9 % | 10.0 / 17.2 % | 11.6 / 20.1 % |
| Dropout resistance | 4.22 ohm | 5.04 ohm | 3.66 ohm |
| Quiescent current, no load | 213.3 uA | 155.9 uA | 286.2 uA |
| PSRR at 10 kHz, model / transistors | 46.5 / 47.1 dB | 44.9 / 44.5 dB | 46.6 / 48.0 dB |
| PSRR at 1 MHz, model / transistors | 23.6 / 27.2 dB | 20.2 / 23.9 dB | 25.7 / 28.6 dB |
| Undershoot, model / transistors | 113.9 / 118.2 mV | 106.2 / 122.4 mV | 116.8 / 113.3 mV |

The soft start's time constant (300 ns) is the design's value, not fitted, and the model's wake-up has not been compared with the transistors'. The model's 1 MHz rejection is 2.9 to 3.7 dB below the transistors'. Its POR_N and VIN_OK are smooth steps at VCORE 0.85 V and VIN 1.404 V (the middle of the comparator's two trips, model/bindr.va), without hysteresis.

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
| bindr_ota | 174.06 by 101.13 um | 17603 um2 | common-centroid hv PMOS input pair in its own well, sinks in two-row arrays about a common centroid, mirror with dummies, 3.9 pF soft-start cap_cmim over the sinks, a thick-oxide switch between REF and the soft start, Metal4 bands over facing rows with a supply track between FB, OUT and CC |
| bindr_bias | 71.91 by 66.23 um | 4763 um2 | beta multiplier with its 1:4 NMOS in a common centroid, interdigitated PMOS mirror, rppd in unit segments, output sinks beside the core |
| bindr_divider | 36.46 by 64.33 um | 2338 um2 | 12 rppd units, 7 over 5 interleaved about a common centroid, a dummy at each end |
| bindr_comp | 72.63 by 36.23 um | 2631 um2 | Cc (1.42 pF) and C_x (1.5 pF) of cap_cmim and the rppd zero resistor |
| bindr_ls | 25.03 by 18.94 um | 474 um2 | level shifter, placed three times |
| bindr_monitor | 265.79 by 48.60 um | 12917 um2 | power-on reset, the shifters' reset, VIN divider of 37 rhigh units with dummies, comparator pair common-centroid in its own well |

Areas from `signoff run` of each block's configuration in .ci/run at commit 2f44df2, each SIGNOFF PASS with DRC and LVS; `make antenna` finds no antenna violation on any of them. The area is reported and not bound; the OTA lies within the floorplan's 22,000 um2. The output capacitors (13 cap_cmim of 71.6 um square, about 0.067 mm2), Cc, C_x and R_z, the bias, divider, level shifters, supply monitor and the sequencer are not drawn.

![bindr_pass](bindr_pass.png)

![bindr_driver](bindr_driver.png)

![bindr_ota](bindr_ota.png)

![bindr_bias](bindr_bias.png)

![bindr_divider](bindr_divider.png)

![bindr_comp](bindr_comp.png)

![bindr_ls](bindr_ls.png)

![bindr_monitor](bindr_monitor.png)

## Open items

- The stretch rows are missed: undershoot 110 to 119 mV against 100 mV, and PSRR at 1 MHz 23.1 dB at slow against 25 dB.
- vcore_sag_pg misses at slow: with the supply monitor extracted, its reset no longer fires during a dip of VCORE to 0.3 V, and PG reads high for 0.24 us while the regulator is off as VCORE returns (doc/notes/vcore-dip-extracted-monitor.md, signoff/pending).
- With ss devices, wcs passives, VIN 1.5 V and 85 C (signoff/hot.toml, run in CI) PSRR at 10 kHz is 35.96 dB against 40 dB and the load-step undershoot 157.67 mV against 150 mV. Three recorded attempts on the OTA each met both and broke another row (doc/notes/psrr-ss-hot.md, doc/notes/undershoot-ss-hot.md, signoff/pending).
- PG falls before VOUT leaves 2 % for VIN falls up to 0.15 V/us at the tt, slow and fast corners only; with slow devices at 85 C and VIN 1.5 V a 0.15 V/us fall lets VOUT leave the band first, and at 0.3 V/us and 5 mA VOUT leaves the band 80 ns first at tt, because the drawn VIN comparator lags about 0.26 us (review finding P1, signoff/pending).
- The supply monitor takes 12,917 um2 against the floorplan's 2,000 um2 for it and the level shifters, and the bias, divider and compensation 9,732 um2 against 9,000 um2 (signoff/pending).
- Every leaf block is drawn, but no core is assembled, so the rows run on extracted blocks and not yet on an extracted core, and the wiring between the blocks is not simulated (signoff/pending).
- Every operating point comes from ngspice's transient method; doc/notes/operating-point-fallback.md shows that plain Newton from its result converges to within 2.6 nV at slow, so no row is pending for it.

# The regulator's Verilog-A model and its fit

`model/bindr.va` holds `bindr_model`, a behavioural model with the ports of the transistor top, in the same order (`VIN VSS VOUT VREF VCORE EN_BIAS EN_OTA RELEASE POR_N VIN_OK`), so that a bench can put one in place of the other. `make model` compiles it with OpenVAF into `build/bindr_model.osdi`. It is continuous-time: `ddt` and smooth functions, no events.

The `model` command bench (`scripts/model.py`, fits in `scripts/model_fit.py`) fits it to the transistors at the corner that it is given, then runs the load step of `benches/load_step.sp` on both and prints `undershoot_error`, the model's undershoot less the transistors', in mV (row model_undershoot, at most 20 mV).

## Equations

Supply monitor and enables. The power-on reset forces the enables off, as it forces the level shifters, and the VIN comparator runs only with the bias:

    s(x, x0) = (1 + tanh((x - x0)/en_width))/2
    POR_N  = VCORE s(VCORE, v_por)
    bias   = s(VCORE, v_por) s(EN_BIAS, VCORE/2)
    VIN_OK = VCORE bias s(VIN, v_vin_ok)
    en     = bias s(EN_OTA, VCORE/2) s(RELEASE, VCORE/2)

POR_N and VIN_OK are ideal voltage outputs. Neither detector has hysteresis or delay, since the model is continuous: VIN_OK crosses VCORE/2 at v_vin_ok = 1.404 V both ways, halfway between the comparator's trips of 1.423 and 1.385 V, and POR_N at VCORE = 0.862 V with v_por = 0.85 V, the reset's rising trip at tt (0.76 to 0.93 V over the corners).

Soft start, the set point through REF's filter:

    t_ss d(target)/dt + target = en (gain VREF + v_offset),   gain = 2.4

Loop, the error e = target - VOUT through two poles and a zero:

    x1 + dx1/dt / (2 pi p1) = e
    x2 + dx2/dt / (2 pi p2) = x1
    u  = x2 + dx2/dt / (2 pi wz)

Pass current, a static law whose slope is the loop's transconductance, a power law in the pass current I between the two fitted currents:

    G(I) = g_lo (I/i_lo)^k,   k = ln(g_hi/g_lo) / ln(i_hi/i_lo)
    F(u) = (u (1 - k) g_lo i_lo^-k)^(1/(1 - k)),   so dF/du = G(F)

p1, p2 and wz follow the same power law between their two fitted values, evaluated at F(x2) so that no parameter depends on itself. Dropout and the supply path:

    I_pass = en * max(smooth_min(F(u) + g_ps xps, (VIN - VOUT)/ron), 0)
    xps + dxps/dt / (2 pi p_ps) = VIN - vin_fit
    c_ps from VIN to VOUT

Output node and ground current:

    c_out dVOUT/dt + VOUT/r_div + en i_sink = I_pass + c_ps d(VIN - VOUT)/dt - I_load
    I(VIN to VSS) = en (iq + k_gnd I_pass)

Small-signal, at one load, this is the closed-loop output impedance and supply rejection that the fit uses:

    Z(s) = 1 / (s C + G (1 + s/wz) / ((1 + s/p1) (1 + s/p2))),   C = c_out + c_ps, G = G(I) + 1/r_div
    VOUT/VIN = Z(s) (g_ps / (1 + s/p_ps) + s c_ps)

## Which run sets each parameter

| Parameter | Run (deck the bench writes) | How |
|---|---|---|
| g_lo, p1_lo, p2_lo, wz_lo | model_ac.sp, .ac at 0.1 mA, a 1 A test current drawn from VOUT | Levenberg-Marquardt on log Z from 1 kHz to 300 MHz |
| g_hi, p1_hi, p2_hi, wz_hi, c_out | the same at 5 mA | as above; c_out is C less c_ps |
| i_lo, i_hi, i_sink | model_ac.sp, operating point | the load, the minimum-current sink's drain currents (devices on IB_SINK in bindr_bias) and VOUT/120 kohm |
| v_offset | model_ac.sp, operating point at 0.1 mA | the transistors' VOUT less gain VREF plus the model's error u at i_lo |
| g_ps, p_ps, c_ps | model_ac.sp, .ac of VOUT/VIN at 5 mA | fit of Z_fit Y_ps to the measured rejection |
| ron | model_ac.sp, the pass device alone, gate to VSS through 10 kohm, 5 mA (as benches/pass_ron.sp) | (VIN - VOUT)/I |
| iq, k_gnd | model_step.sp, the transistors' load step, VIN current on the 0.1 and 5 mA plateaus | VIN current less the pass current, a line through both |
| t_ss, en_width, v_por, v_vin_ok, gain, r_div | not fitted | the design's values: REF's filter of about 300 ns, the power-on reset's rising trip, the middle of the VIN comparator's trips, the divider's 7 over 5 units of 10 kohm |

t_ss is not fitted to the transistors' wake-up, and no run here compares the model's wake-up with theirs. `tests/test_model_fit.py` runs the compiled model in ngspice with a test card: its output impedance and supply rejection against the fit's equations (within 1 %), its DC level, dropout through ron, a wake-up and power-down through the enables, and the supply monitor (enables held off with VCORE at 0.78 V, POR_N's crossing, VIN_OK's crossings on a VIN dip and VIN_OK low with EN_BIAS low). With the parameters fitted at tt, a scratch run of the same wake-up (240 ohm load) put VOUT within 2 % 0.53 us after the enables rose. With its default parameters at 1 mA, in the sequencer bench, the model's wake-up rings: VOUT peaks at 1.296 V 0.74 us after RELEASE, falls to 1.008 V at 1.12 us and stays within 2 % from 1.33 us, well before PG at 2.6 us. The model's wake-up is not fitted, so this ringing says nothing of the transistors' wake-up.

`iq_ua` is the model's VIN current at no load: the sink and divider current through the pass device plus iq + k_gnd times that current. Each fit fails, and the bench exits with 1, when its worst error over the band exceeds its limit (25 % for Z, 100 % for the supply rejection), when the transconductance does not grow as a power of the current between 0 and 1, when the ground current falls with the load, or when a run's data are missing or garbled.

## Figures

Runs made: `signoff sim signoff/bindr.toml model --corner tt`, `--corner slow` and `--corner fast`, one after the other, on the extracted pass device, driver and OTA and the schematic of the rest, with the code as committed here. They took 33 s (tt), 47 s (slow) and 21 s (fast) of wall time, the two transistor runs side by side on two cores.

| Figure | tt | slow | fast |
|---|---|---|---|
| ron_ohm | 4.22 | 5.04 | 3.66 |
| iq_ua | 165.9 | 121.9 | 221.6 |
| c_out_pf | 98.1 | 108.1 | 88.6 |
| i_pass_lo_ma / i_pass_hi_ma | 0.216 / 5.09 | 0.187 / 5.05 | 0.251 / 5.13 |
| rdc_lo_ohm / rdc_hi_ohm | 9.30 / 0.904 | 10.97 / 0.875 | 9.21 / 0.980 |
| p1_lo_khz / p1_hi_khz | 38.6 / 61.6 | 42.8 / 49.9 | 44.0 / 77.0 |
| p2_lo_mhz / p2_hi_mhz | 13.9 / 66.9 | 12.7 / 62.1 | 15.4 / 70.4 |
| wz_lo_mhz / wz_hi_mhz | 1.80 / 6.40 | 1.48 / 4.96 | 2.29 / 7.90 |
| zout_fit_error_lo_pct / hi | 7.5 / 16.1 | 6.7 / 14.5 | 8.8 / 19.3 |
| g_exponent | 0.737 | 0.768 | 0.743 |
| psrr_fit_error_pct | 58 | 58 | 56 |
| psrr_10k_db, transistors / model | 47.2 / 46.4 | 44.6 / 44.8 | 48.1 / 46.5 |
| psrr_1m_db, transistors / model | 25.9 / 22.3 | 22.7 / 19.0 | 27.4 / 24.2 |
| undershoot_transistors_mv | 140.4 | 143.1 | 141.2 |
| undershoot_model_mv | 146.6 | 128.8 | 154.4 |
| undershoot_error | 6.2 | 14.3 | 13.3 |

The transistors' undershoot and rejection equal those of the load_step and psrr benches (140.4 mV, 47.2 and 25.9 dB at tt). The model is weakest at 5 mA, where two poles and a zero leave 15 to 19 % of Z's shape, and in the supply rejection near 1 MHz, which it puts 3.2 to 3.7 dB worse than the transistors; the worst error of that fit, 56 to 58 %, lay at 8 to 33 MHz at tt, near the peak of Z. psrr_*_model_db are read from the fitted equations, which tests/test_model_fit.py shows the compiled model to follow within 1 %; the model itself is run only through the load step here.

After the supply monitor joined the top, `signoff sim signoff/bindr.toml model --corner tt --samples 0 -j 2` on the tree of commit 935b82b (the model with POR_N and VIN_OK, blocks extracted as above) gave undershoot_error = 2.65 mV, from 126.8 mV on the transistors and 129.4 mV on the model, in 80 s. Its fit at tt moved from the defaults in the model (p1_hi 70.9 against 61.6 kHz, p2_hi 51.1 against 66.9 MHz), which were left as they were. The table above is the earlier run's, and slow and fast were not run again.

## The planted fault

`tests/faults/no_minimum_sink.patch` leaves the bias cell's minimum-current sink out. `signoff run signoff/bindr.toml --only faults -j 2`, in a scratch copy whose configuration held the model bench and this fault alone, reported it caught by spec:model_undershoot (56.75 mV at fast, 2 of 3 corners outside), in 102 s for the clean and the patched runs. Run on a patched copy with `signoff sim signoff/bindr.toml model` at each corner: the pass current at the light fitted load fell from 0.22 to 0.12 mA, the transistors' undershoot rose to 171 mV at tt, 164 at slow and 197 at fast, and undershoot_error was 43.7 mV at tt, 2.4 at slow and 56.8 at fast, so the row fails at tt and fast. Removing 2, 4 or 6 of the 13 output capacitors was tried first and is no fault for this row: with 2 and 4 removed the fit followed the smaller capacitor (82 and 67 pF) and the error stayed at 4.8 and 3.2 mV at tt, and with 6 removed the impedance fit's error reached 25.8 % and the bench exited with 1, which is a failed run and no catch.

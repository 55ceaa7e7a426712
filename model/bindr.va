// bindr_model: behavioural model of the bindr regulator, ports as the transistor
// top (.subckt bindr VIN VSS VOUT VREF VCORE EN_BIAS EN_OTA RELEASE POR_N VIN_OK).
//
// The pass device is a current source from VIN into VOUT. Its current follows the
// filtered error of the loop, and its small-signal transconductance grows with the
// pass current as a power law between the two currents where the loop is fitted.
// With the output capacitor, the divider and the minimum-current sink this gives
// the closed-loop output impedance
//
//   Z(s) = 1 / (s c_out + 1/r_div + G(I) (1 + s/wz) / ((1 + s/p1) (1 + s/p2)))
//
// the supply rejection through the admittance Y_ps(s) = g_ps/(1 + s/p_ps) + s c_ps
// from VIN to VOUT, so that VOUT/VIN = Z(s) Y_ps(s), the dropout through the pass
// device's on-resistance, and the ground current iq + k_gnd I.
//
// The supply monitor's outputs are VCORE logic levels: POR_N = VCORE once VCORE
// passes the power-on reset's rising trip v_por, and VIN_OK = VCORE once VIN passes
// v_vin_ok, the middle of the comparator's two trips, while the bias runs. The
// enables are forced off with POR_N, as the level shifters are.
//
// Continuous time only: ddt and smooth functions, no events, so neither detector
// has hysteresis or the reset's delay.
// The fitted parameters' defaults are the figures of the model bench at tt, rounded
// (doc/notes/model.md); scripts/model.py fits them at each corner and passes them
// on the model card.

`include "constants.vams"
`include "disciplines.vams"

module bindr_model(VIN, VSS, VOUT, VREF, VCORE, EN_BIAS, EN_OTA, RELEASE, POR_N, VIN_OK);
    inout VIN, VSS, VOUT;
    input VREF, VCORE, EN_BIAS, EN_OTA, RELEASE;
    output POR_N, VIN_OK;
    electrical VIN, VSS, VOUT, VREF, VCORE, EN_BIAS, EN_OTA, RELEASE, POR_N, VIN_OK;

    // internal states, each one in volts
    electrical target;   // soft-started set point, gain * VREF
    electrical x1;       // error through the loop's first pole
    electrical x2;       // and through its second pole
    electrical xps;      // VIN ripple through the supply path's pole

    // set point, enables and supply monitor
    parameter real gain = 2.4 from (0:inf);           // divider 7 over 5 units
    parameter real v_offset = 10.7e-3;                // VOUT at the light fitted load less the ideal one
    parameter real t_ss = 300e-9 from (0:inf);        // soft-start time constant of REF's filter
    parameter real en_width = 0.03 from (0:inf);      // tanh width of every logic threshold, V
    parameter real v_por = 0.85 from (0:inf);         // power-on reset's rising trip on VCORE, V
    parameter real v_vin_ok = 1.404 from (0:inf);     // VIN comparator, between its trips of 1.423 and 1.385 V

    // output node
    parameter real c_out = 98.1e-12 from (0:inf);     // output capacitance at the corner
    parameter real r_div = 120e3 from (0:inf);        // feedback divider, 12 units of 10 kohm
    parameter real i_sink = 98.9e-6 from [0:inf);     // minimum-current sink

    // loop, at the two fitted pass currents
    parameter real i_lo = 0.2155e-3 from (0:inf);     // pass currents where the loop is fitted, A
    parameter real i_hi = 5.088e-3 from (0:inf);
    parameter real g_lo = 0.1076 from (0:inf);        // loop transconductance, S
    parameter real g_hi = 1.107 from (0:inf);
    parameter real p1_lo = 38.6e3 from (0:inf);       // first pole, Hz
    parameter real p1_hi = 61.6e3 from (0:inf);
    parameter real p2_lo = 13.9e6 from (0:inf);       // second pole, Hz
    parameter real p2_hi = 66.9e6 from (0:inf);
    parameter real wz_lo = 1.80e6 from (0:inf);       // zero, Hz
    parameter real wz_hi = 6.40e6 from (0:inf);

    // pass device and supply path
    parameter real ron = 4.22 from (0:inf);           // on-resistance with the gate at VSS
    parameter real vin_fit = 1.65;                    // VIN at which the supply path is fitted
    parameter real g_ps = 5.25e-3;                    // VIN to VOUT conductance at low frequency
    parameter real p_ps = 470e6 from (0:inf);         // its pole, Hz
    parameter real c_ps = 2.05e-12 from [0:inf);      // VIN to VOUT capacitance

    // ground current
    parameter real iq = 41.4e-6 from [0:inf);         // VIN to VSS with no pass current
    parameter real k_gnd = 0.144 from [0:inf);        // VIN to VSS per pass current

    parameter real i_floor = 1e-9 from (0:inf);       // smoothing of the pass current's limits

    real por, bias, en, k, e, u, i_free, i_drop, i_pass, i_state, w1, w2, wz, c_lead;

    analog function real smooth_on;
        input v, threshold, width;
        real v, threshold, width;
        smooth_on = 0.5 * (1 + tanh((v - threshold) / width));
    endfunction

    // a power law through (i_lo, lo) and (i_hi, hi)
    analog function real along_load;
        input i, i_lo, i_hi, lo, hi;
        real i, i_lo, i_hi, lo, hi;
        along_load = lo * pow(i / i_lo, ln(hi / lo) / ln(i_hi / i_lo));
    endfunction

    // the smaller of a and b, rounded over about width
    analog function real smooth_min;
        input a, b, width;
        real a, b, width;
        smooth_min = 0.5 * (a + b - sqrt((a - b) * (a - b) + width * width));
    endfunction

    analog begin
        // supply monitor: the power-on reset, and VIN present while the bias runs
        por = smooth_on(V(VCORE, VSS), v_por, en_width);
        bias = por * smooth_on(V(EN_BIAS, VSS), V(VCORE, VSS) / 2, en_width);
        V(POR_N, VSS) <+ V(VCORE, VSS) * por;
        V(VIN_OK, VSS) <+ V(VCORE, VSS) * bias * smooth_on(V(VIN, VSS), v_vin_ok, en_width);

        // EN: the three enables against VCORE/2, forced off by the power-on reset
        en = bias
           * smooth_on(V(EN_OTA, VSS), V(VCORE, VSS) / 2, en_width)
           * smooth_on(V(RELEASE, VSS), V(VCORE, VSS) / 2, en_width);

        // soft start: t_ss d(target)/dt + target = en (gain VREF + v_offset)
        I(target) <+ V(target) - en * (gain * V(VREF, VSS) + v_offset);
        I(target) <+ t_ss * ddt(V(target));

        // the loop's poles move with the pass current, read from the state x2
        // through the static law below, so that no parameter depends on itself
        k = ln(g_hi / g_lo) / ln(i_hi / i_lo);
        i_state = pow(max(V(x2), 0) * (1 - k) * g_lo * pow(i_lo, -k), 1 / (1 - k));
        i_state = max(i_state, i_floor);
        w1 = `M_TWO_PI * along_load(i_state, i_lo, i_hi, p1_lo, p1_hi);
        w2 = `M_TWO_PI * along_load(i_state, i_lo, i_hi, p2_lo, p2_hi);
        wz = `M_TWO_PI * along_load(i_state, i_lo, i_hi, wz_lo, wz_hi);

        // error through two poles: x1 + dx1/dt / w1 = e, x2 + dx2/dt / w2 = x1
        e = V(target) - V(VOUT, VSS);
        I(x1) <+ V(x1) - e;
        I(x1) <+ ddt(V(x1)) / w1;
        I(x2) <+ V(x2) - V(x1);
        I(x2) <+ ddt(V(x2)) / w2;

        // the zero leads x2, and the pass current is the static law F(u) whose slope
        // dF/du is G(I) = g_lo (I/i_lo)^k: F(u) = (u (1 - k) g_lo i_lo^-k)^(1/(1 - k))
        c_lead = 1 / wz;
        u = V(x2) + c_lead * ddt(V(x2));
        i_free = pow(max(u, 0) * (1 - k) * g_lo * pow(i_lo, -k), 1 / (1 - k));

        // supply path: VIN's departure from vin_fit through g_ps and a pole adds to the
        // pass current, and c_ps joins VIN to VOUT
        I(xps) <+ V(xps) - (V(VIN, VSS) - vin_fit);
        I(xps) <+ ddt(V(xps)) / (`M_TWO_PI * p_ps);
        I(VIN, VOUT) <+ c_ps * ddt(V(VIN, VOUT));

        // dropout: the pass current is at most (VIN - VOUT) / ron, and never negative
        i_drop = max(V(VIN, VOUT), 0) / ron;
        i_pass = en * max(smooth_min(i_free + g_ps * V(xps), i_drop, i_floor), 0);
        I(VIN, VOUT) <+ i_pass;

        // output node: capacitor, divider and minimum-current sink
        I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS));
        I(VOUT, VSS) <+ V(VOUT, VSS) / r_div;
        I(VOUT, VSS) <+ en * i_sink * tanh(max(V(VOUT, VSS), 0) / 0.05);

        // ground current
        I(VIN, VSS) <+ en * (iq + k_gnd * i_pass);
    end
endmodule

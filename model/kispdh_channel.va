// Continuous-time model of the kispdh channel, with its parameters fitted by kispdh/model.py.

`include "constants.vams"
`include "disciplines.vams"

module kispdh_channel(vdd, vss, det, csa_out, shaper_out, csa_reset, baseline,
                      pdh_in, out, vbl, s1, s2, s3, s4, s5, s6, peak);
    inout vdd, vss, det, csa_out, shaper_out, pdh_in, out, vbl, peak;
    input csa_reset, baseline, s1, s2, s3, s4, s5, s6;
    electrical vdd, vss, det, csa_out, shaper_out, csa_reset, baseline;
    electrical pdh_in, out, vbl, s1, s2, s3, s4, s5, s6, peak;
    electrical shaper_x, shaper_y, inn, ota, vg, hold, found;

    // CHARGE AMPLIFIER
    parameter real cf = 200e-15 from (0:inf);           // F, feedback capacitor
    parameter real rf = 1e9 from (0:inf);               // Ohm, feedback device
    parameter real csa_gm = 3e-3 from (0:inf);          // S, input device
    parameter real csa_gain = 3000 from (1:inf);        // open-loop gain
    parameter real csa_out_cap = 1e-12 from (0:inf);    // F, output node
    parameter real csa_input_vsg = 0.6;                 // V, input rest below vdd

    // CR-RC SHAPER
    parameter real r1 = 437e3 from (0:inf);             // Ohm, differentiator resistor
    parameter real c1 = 2.2e-12 from (0:inf);           // F, differentiator capacitor
    parameter real r2 = 2.5e6 from (0:inf);             // Ohm, feedback resistor
    parameter real c2 = 0.4e-12 from (0:inf);           // F, feedback capacitor
    parameter real vbase = 0.25;                        // V, shaper baseline
    parameter real shaper_rout = 200 from (0:inf);      // Ohm, closed-loop output resistance

    // SWITCHES
    parameter real switch_ron = 3e3 from (0:inf);       // Ohm, closed
    parameter real switch_roff = 1e12 from (0:inf);     // Ohm, open
    parameter real switch_vth = 1.65;                   // V, control level at half conductance
    parameter real switch_vwidth = 0.05 from (0:inf);   // V, control span of the transition

    // PEAK DETECTOR OTA
    parameter real gm_low = 100e-6 from (0:inf);        // S, transconductance on the PMOS pair, low common mode
    parameter real gm_high = 100e-6 from (0:inf);       // S, transconductance on the NMOS pair, high common mode
    parameter real gm_cross = 0;                        // S, extra transconductance where both pairs conduct
    parameter real ota_gain = 2000 from (1:inf);        // open-loop gain, Eq. (4)
    parameter real ota_imax = 40e-6 from (0:inf);       // A, output current limit
    parameter real ota_cout = 30e-15 from (0:inf);      // F, output node
    parameter real offset_low = 0;                      // V, input offset on the PMOS pair, low common mode
    parameter real offset_high = 0;                     // V, input offset on the NMOS pair, high common mode
    parameter real pair_cross = 1.5;                    // V, common mode of the crossover between the pairs
    parameter real pair_width = 0.2 from (0:inf);       // V, span of the crossover
    parameter real ota_rail = 0.05 from (0:inf);        // V, output headroom scale at either rail
    parameter real inn_cap = 100e-15 from (0:inf);      // F, inverting input node

    // MIRROR AND HOLD
    parameter real m2_vth = 0.75 from (0:inf);          // V, |Vth| of M2
    parameter real m2_ispec = 0.15e-6 from (0:inf);     // A, specific current of M2
    parameter real m2_slope = 1.3 from (1:inf);         // subthreshold slope factor
    parameter real mirror_ratio = 0.5 from (0:inf);     // M1 over M2
    parameter real vg_cap = 100e-15 from (0:inf);       // F, mirror gate node
    parameter real pedestal_cap = 0;                    // F, S2 control to hold coupling, READ-entry pedestal
    parameter real hold_cap = 2e-12 from (0:inf);       // F, hold capacitor
    parameter real droop_low = 0;                       // V/s, hold slope at hold_low
    parameter real droop_high = 0;                      // V/s, hold slope at hold_high
    parameter real hold_low = 0.4;                      // V
    parameter real hold_high = 2.6;                     // V

    // PEAK COMPARATOR
    parameter real comp_rise = 115e-9 from (0:inf);     // A, replica current at which the output rises
    parameter real comp_fall = 50e-9 from (0:inf);      // A, replica current at which it falls
    parameter real comp_time = 20e-9 from (0:inf);      // s, response time
    parameter real comp_rout = 1e3 from (0:inf);        // Ohm, output

    real g1, g2, g3, g4, g5, g6, g_reset, g_baseline;
    real ut, supply, vsg, m2_current, nmos_share, offset, gm, vd, drive, headroom, shaper_current, threshold, on;

    analog function real switch_g;
        input control, vth, vwidth, ron, roff;
        real control, vth, vwidth, ron, roff;
        switch_g = 1 / roff + (1 / ron) / (1 + exp(-(control - vth) / vwidth));
    endfunction

    analog begin
        ut = $vt;
        supply = V(vdd, vss);

        // SWITCHES
        // Each is a conductance of its 3.3 V control voltage, so no event function is needed.
        g_reset = switch_g(V(csa_reset, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g_baseline = switch_g(V(baseline, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g1 = switch_g(V(s1, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g2 = switch_g(V(s2, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g3 = switch_g(V(s3, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g4 = switch_g(V(s4, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g5 = switch_g(V(s5, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);
        g6 = switch_g(V(s6, vss), switch_vth, switch_vwidth, switch_ron, switch_roff);

        // CHARGE AMPLIFIER
        // Cf integrates the detector charge; Rf and the reset switch discharge it.
        I(csa_out, vss) <+ csa_gm * (V(det, vss) - (supply - csa_input_vsg))
                           + csa_gm / csa_gain * (V(csa_out, vss) - (supply - csa_input_vsg));
        I(csa_out, vss) <+ csa_out_cap * ddt(V(csa_out, vss));
        I(det, csa_out) <+ cf * ddt(V(det, csa_out)) + V(det, csa_out) / rf + g_reset * V(det, csa_out);

        // CR-RC SHAPER
        // C1 and R1 feed the virtual ground at vbase; R2 parallel C2 turn the current into the output.
        I(csa_out, shaper_x) <+ c1 * ddt(V(csa_out, shaper_x));
        shaper_current = (V(shaper_x, vss) - vbase) / r1;
        I(shaper_x, vss) <+ shaper_current + g_baseline * (V(shaper_x, vss) - vbase);
        I(shaper_y, vss) <+ V(shaper_y, vss) / r2 + c2 * ddt(V(shaper_y, vss)) + shaper_current
                            + g_baseline * V(shaper_y, vss);
        I(shaper_out, vss) <+ (V(shaper_out, vss) - vbase - V(shaper_y, vss)) / shaper_rout;

        // PEAK DETECTOR INPUT SWITCHES
        I(pdh_in, inn) <+ g1 * V(pdh_in, inn);
        I(ota, inn) <+ g3 * V(ota, inn);
        I(inn, vss) <+ inn_cap * ddt(V(inn, vss));

        // OTA
        // The hold node is the non-inverting input in both phases, so the offset of the pair in use cancels over
        // a WRITE and READ pair. The finite gain about mid-supply leaves (Vg - Vpeak) / A0, Eq. (4).
        nmos_share = 1 / (1 + exp(-(V(hold, vss) - pair_cross) / pair_width));
        offset = offset_low + (offset_high - offset_low) * nmos_share;
        gm = gm_low + (gm_high - gm_low) * nmos_share + 4 * gm_cross * nmos_share * (1 - nmos_share);
        vd = V(hold, inn) + offset;
        drive = ota_imax * tanh(gm * vd / ota_imax);
        if (drive > 0)
            headroom = 1 - exp(-max(V(vdd, ota), 0) / ota_rail);
        else
            headroom = 1 - exp(-max(V(ota, vss), 0) / ota_rail);
        drive = drive * headroom;
        I(ota, vss) <+ -drive + gm / ota_gain * (V(ota, vss) - 0.5 * supply);
        I(ota, vss) <+ ota_cout * ddt(V(ota, vss));
        I(ota, vg) <+ g2 * V(ota, vg);
        I(ota, out) <+ g4 * V(ota, out);

        // M1-M2 MIRROR
        // M2 is the diode on vg and M1 charges the hold; S5 parks vg at vdd.
        vsg = V(vdd, vg);
        m2_current = m2_ispec * pow(ln(1 + exp((vsg - m2_vth) / (2 * m2_slope * ut))), 2);
        I(vdd, vg) <+ m2_current + g5 * V(vdd, vg);
        I(vg, vss) <+ vg_cap * ddt(V(vg, vss));
        I(vdd, hold) <+ mirror_ratio * m2_current;

        // HOLD
        // Droop is a leakage current interpolated between the two measured hold levels.
        I(hold, vss) <+ hold_cap * ddt(V(hold, vss));
        I(hold, vbl) <+ g6 * V(hold, vbl);
        I(s2, hold) <+ pedestal_cap * ddt(V(s2, hold));
        I(hold, vss) <+ -hold_cap * (droop_low + (droop_high - droop_low) * (V(hold, vss) - hold_low)
                                     / (hold_high - hold_low));

        // PEAK COMPARATOR
        // A replica of M1 against a reference current, with hysteresis from its own state.
        threshold = comp_fall + (comp_rise - comp_fall) * (1 - V(found, vss));
        on = 0.5 * (1 + tanh((mirror_ratio * m2_current - threshold) / (0.1 * comp_fall)));
        I(found, vss) <+ V(found, vss) - on;
        I(found, vss) <+ comp_time * ddt(V(found, vss));
        I(peak, vss) <+ (V(peak, vss) - supply * V(found, vss)) / comp_rout;
    end
endmodule

`include "constants.vams"
`include "disciplines.vams"

module khaki_band(in, out, code0, code1, code2, code3, range, sample, quiet, iref, vdd, vss);
    inout in, out, code0, code1, code2, code3, range, sample, quiet, iref, vdd, vss;
    electrical in, out, code0, code1, code2, code3, range, sample, quiet, iref, vdd, vss;
    electrical x1, y1, x2, y2;

    // f0 map of the channel, Hz
    parameter real f0_l2 = 250 from (0:inf);
    parameter real f0_l3 = 375 from (0:inf);
    parameter real f0_l4 = 500 from (0:inf);
    parameter real f0_l5 = 625 from (0:inf);
    parameter real f0_l6 = 750 from (0:inf);
    parameter real f0_l7 = 875 from (0:inf);
    parameter real f0_l8 = 1000 from (0:inf);
    parameter real f0_l9 = 1125 from (0:inf);
    parameter real f0_l10 = 1250 from (0:inf);
    parameter real f0_l11 = 1375 from (0:inf);
    parameter real f0_l12 = 1500 from (0:inf);
    parameter real f0_l13 = 1625 from (0:inf);
    parameter real f0_l14 = 1750 from (0:inf);
    parameter real f0_l15 = 1875 from (0:inf);
    parameter real f0_h2 = 2000 from (0:inf);
    parameter real f0_h3 = 3000 from (0:inf);
    parameter real f0_h4 = 4000 from (0:inf);
    parameter real f0_h5 = 5000 from (0:inf);
    parameter real f0_h6 = 6000 from (0:inf);
    parameter real f0_h7 = 7000 from (0:inf);
    parameter real f0_h8 = 8000 from (0:inf);
    parameter real f0_h9 = 9000 from (0:inf);
    parameter real f0_h10 = 10000 from (0:inf);
    parameter real f0_h11 = 11000 from (0:inf);
    parameter real f0_h12 = 12000 from (0:inf);
    parameter real f0_h13 = 13000 from (0:inf);
    parameter real f0_h14 = 14000 from (0:inf);
    parameter real f0_h15 = 15000 from (0:inf);

    // f0 map in quiet mode, range L, Hz
    parameter real f0_q2 = 250 from (0:inf);
    parameter real f0_q3 = 375 from (0:inf);
    parameter real f0_q4 = 500 from (0:inf);
    parameter real f0_q5 = 625 from (0:inf);
    parameter real f0_q6 = 750 from (0:inf);
    parameter real f0_q7 = 875 from (0:inf);
    parameter real f0_q8 = 1000 from (0:inf);
    parameter real f0_q9 = 1125 from (0:inf);
    parameter real f0_q10 = 1250 from (0:inf);
    parameter real f0_q11 = 1375 from (0:inf);
    parameter real f0_q12 = 1500 from (0:inf);
    parameter real f0_q13 = 1625 from (0:inf);
    parameter real f0_q14 = 1750 from (0:inf);
    parameter real f0_q15 = 1875 from (0:inf);

    // sections at code 8, range L
    parameter real gain1 = 10 from (0:inf);
    parameter real gain2 = 9 from (0:inf);
    parameter real tau_l1_l = 1.6e-3 from (0:inf);
    parameter real tau_h1_l = 1.6e-5 from (0:inf);
    parameter real tau_b1_l = 1.8e-3 from (0:inf);
    parameter real tau_f1_l = 0;
    parameter real tau_l2_l = 1.6e-3 from (0:inf);
    parameter real tau_h2_l = 1.6e-5 from (0:inf);
    parameter real tau_b2_l = 1.8e-3 from (0:inf);
    parameter real tau_f2_l = 0;

    // sections at code 8, range H
    parameter real tau_l1_h = 2.0e-4 from (0:inf);
    parameter real tau_h1_h = 2.0e-6 from (0:inf);
    parameter real tau_b1_h = 2.2e-4 from (0:inf);
    parameter real tau_f1_h = 0;
    parameter real tau_l2_h = 2.0e-4 from (0:inf);
    parameter real tau_h2_h = 2.0e-6 from (0:inf);
    parameter real tau_b2_h = 2.2e-4 from (0:inf);
    parameter real tau_f2_h = 0;

    // sections at code 8, range L in quiet mode
    parameter real tau_l1_q = 1.6e-3 from (0:inf);
    parameter real tau_h1_q = 1.6e-5 from (0:inf);
    parameter real tau_b1_q = 1.8e-3 from (0:inf);
    parameter real tau_f1_q = 0;
    parameter real tau_l2_q = 1.6e-3 from (0:inf);
    parameter real tau_h2_q = 1.6e-5 from (0:inf);
    parameter real tau_b2_q = 1.8e-3 from (0:inf);
    parameter real tau_f2_q = 0;

    // pins
    parameter real buffer_gain = 0.9 from (0:inf);
    parameter real out_dc = 1.2;
    parameter real out_resistance = 1e6 from (0:inf);
    parameter real in_capacitance = 1e-12 from [0:inf);
    parameter real in_capacitance_q = 1e-12 from [0:inf);
    parameter real iref_vsg = 1.0;
    parameter real iref_resistance = 1e6 from (0:inf);

    // sample low, trickle units only
    parameter real trickle_offset = 0.18;
    parameter real trickle_resistance = 2e7 from (0:inf);

    // code 0, buffer unbiased
    parameter real out_off = 0;
    parameter real off_resistance = 1e9 from (0:inf);

    real high, quieted, sampled, scale, f0;
    real level, resistance, gain, capacitance;
    real tau_l1, tau_h1, tau_b1, tau_f1, tau_l2, tau_h2, tau_b2, tau_f2;
    real stage1, stage2;
    integer code;

    analog begin
        // static pins, read as CMOS levels
        code = (V(code0, vss) > V(vdd, vss) / 2) + 2 * (V(code1, vss) > V(vdd, vss) / 2)
            + 4 * (V(code2, vss) > V(vdd, vss) / 2) + 8 * (V(code3, vss) > V(vdd, vss) / 2);
        high = V(range, vss) > V(vdd, vss) / 2;
        sampled = V(sample, vss) > V(vdd, vss) / 2;

        // quiet is a range-L pin, and the model does not follow it in range H
        quieted = high ? 0 : V(quiet, vss) > V(vdd, vss) / 2;

        // codes 0 and 1 lie outside the map and take code 2, code 0 then turns the buffer off
        // an if chain, because OpenVAF 23.5 crashes on a case of a pin-derived integer
        if (code == 3) f0 = high ? f0_h3 : (quieted ? f0_q3 : f0_l3);
        else if (code == 4) f0 = high ? f0_h4 : (quieted ? f0_q4 : f0_l4);
        else if (code == 5) f0 = high ? f0_h5 : (quieted ? f0_q5 : f0_l5);
        else if (code == 6) f0 = high ? f0_h6 : (quieted ? f0_q6 : f0_l6);
        else if (code == 7) f0 = high ? f0_h7 : (quieted ? f0_q7 : f0_l7);
        else if (code == 8) f0 = high ? f0_h8 : (quieted ? f0_q8 : f0_l8);
        else if (code == 9) f0 = high ? f0_h9 : (quieted ? f0_q9 : f0_l9);
        else if (code == 10) f0 = high ? f0_h10 : (quieted ? f0_q10 : f0_l10);
        else if (code == 11) f0 = high ? f0_h11 : (quieted ? f0_q11 : f0_l11);
        else if (code == 12) f0 = high ? f0_h12 : (quieted ? f0_q12 : f0_l12);
        else if (code == 13) f0 = high ? f0_h13 : (quieted ? f0_q13 : f0_l13);
        else if (code == 14) f0 = high ? f0_h14 : (quieted ? f0_q14 : f0_l14);
        else if (code == 15) f0 = high ? f0_h15 : (quieted ? f0_q15 : f0_l15);
        else f0 = high ? f0_h2 : (quieted ? f0_q2 : f0_l2);

        // every time constant scales as 1/I, so with f0 from code 8
        if (high) begin
            scale = f0_h8 / f0;
            tau_l1 = scale * tau_l1_h;
            tau_h1 = scale * tau_h1_h;
            tau_b1 = scale * tau_b1_h;
            tau_f1 = scale * tau_f1_h;
            tau_l2 = scale * tau_l2_h;
            tau_h2 = scale * tau_h2_h;
            tau_b2 = scale * tau_b2_h;
            tau_f2 = scale * tau_f2_h;
        end else if (quieted) begin
            scale = f0_q8 / f0;
            tau_l1 = scale * tau_l1_q;
            tau_h1 = scale * tau_h1_q;
            tau_b1 = scale * tau_b1_q;
            tau_f1 = scale * tau_f1_q;
            tau_l2 = scale * tau_l2_q;
            tau_h2 = scale * tau_h2_q;
            tau_b2 = scale * tau_b2_q;
            tau_f2 = scale * tau_f2_q;
        end else begin
            scale = f0_l8 / f0;
            tau_l1 = scale * tau_l1_l;
            tau_h1 = scale * tau_h1_l;
            tau_b1 = scale * tau_b1_l;
            tau_f1 = scale * tau_f1_l;
            tau_l2 = scale * tau_l2_l;
            tau_h2 = scale * tau_h2_l;
            tau_b2 = scale * tau_b2_l;
            tau_f2 = scale * tau_f2_l;
        end

        // C4 section: H(s) = -gain*s*tau_l*(1 - s*tau_f) / (s^2*tau_h*tau_l + s*tau_b + 1)
        // x is the state behind the denominator and y = tau_l*dx/dt, both in volts.
        I(y1) <+ V(y1) - tau_l1 * ddt(V(x1));
        I(x1) <+ tau_h1 * ddt(V(y1)) + tau_b1 / tau_l1 * V(y1) + V(x1) - V(in, vss);
        stage1 = -gain1 * (V(y1) - tau_f1 * ddt(V(y1)));

        I(y2) <+ V(y2) - tau_l2 * ddt(V(x2));
        I(x2) <+ tau_h2 * ddt(V(y2)) + tau_b2 / tau_l2 * V(y2) + V(x2) - stage1;
        stage2 = -gain2 * (V(y2) - tau_f2 * ddt(V(y2)));

        // buffer bias, off at code 0 and down to its trickle units with sample low
        if (code == 0) begin
            level = out_off;
            resistance = off_resistance;
            gain = 0;
        end else if (sampled) begin
            level = out_dc;
            resistance = out_resistance;
            gain = buffer_gain;
        end else begin
            level = out_dc - trickle_offset;
            resistance = trickle_resistance;
            gain = buffer_gain;
        end

        // buffer, with its output resistance
        I(out, vss) <+ (V(out, vss) - level - gain * stage2) / resistance;

        // input capacitance of each mode, and reference diode
        capacitance = quieted ? in_capacitance_q : in_capacitance;
        I(in, vss) <+ capacitance * ddt(V(in, vss));
        I(vdd, iref) <+ (V(vdd, iref) - iref_vsg) / iref_resistance;
    end
endmodule

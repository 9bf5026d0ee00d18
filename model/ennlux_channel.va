// ---------------------------------------------------------------------------
// ennlux_channel.va : behavioural model of the Ennlux channel
// ---------------------------------------------------------------------------
//
// Static output, with the code bits d[k] and done read as 0 or 1:
//
//   V(outp) - V(outn) = vsat * tanh(s * trim / vsat), about s * trim, where
//
//   trim = voff + sum over k of dac_wk * (d[k] - c[k]) + dac_shift * (1 - done)
//
// and c is code 32 (only c[5] is 1). s is the gain of the three stages against
// its value at Vctrl = gain_ref_v, where the search runs, so s = 1 there. The
// weights are negative in the transistors, since a set bit pulls the positive
// side down, and dac_shift is positive. comp is high when V(outp) - V(outn)
// is above vcomp_off. The logic then keeps the trial bit, which lowers the
// difference towards the trip point, so the search converges.

`include "constants.vams"
`include "disciplines.vams"

module ennlux_channel(in, vctrl, d0, d1, d2, d3, d4, d5, done, outp, outn, comp, vdd, vss);
    inout in, vctrl, d0, d1, d2, d3, d4, d5, done, outp, outn, comp, vdd, vss;
    electrical in, vctrl, d0, d1, d2, d3, d4, d5, done, outp, outn, comp, vdd, vss;
    electrical loop, buffered, slope, pole1, pole2, filtered;

    // Defaults are the fit at tt; the model bench prints its own card.

    // buffer
    parameter real rin            = 4.87       from (0:inf);
    parameter real rin_hf         = 71.2       from (0:inf);
    parameter real lin            = 49.5e-9    from [0:inf);
    parameter real cin            = 6.51e-12   from [0:inf);
    parameter real vin_dc         = 0.562;
    parameter real rt             = 1431.0     from (0:inf);
    parameter real fb             = 268.5e6    from (0:inf);
    parameter real qb             = 0.596      from (0:inf);

    // gain against Vctrl, stage 1 input to outputs
    parameter real gain_max_db    = 23.02;
    parameter real gain_ratio_min = 0.2755     from (0:inf);
    parameter real gain_slope     = 15.08      from [0:inf);
    parameter real gain_von       = 1.464;
    parameter real gain_soft      = 0.0467     from (0:inf);
    parameter real gain_ref_v     = 1.8;

    // poles
    parameter real fp1            = 693.8e6    from (0:inf);
    parameter real fp2            = 693.8e6    from (0:inf);

    // static output
    parameter real voff           = -3.06e-3;
    parameter real dac_w0         = -5.19e-3;
    parameter real dac_w1         = -10.37e-3;
    parameter real dac_w2         = -20.75e-3;
    parameter real dac_w3         = -41.46e-3;
    parameter real dac_w4         = -83.09e-3;
    parameter real dac_w5         = -165.80e-3;
    parameter real dac_shift      = 3.56e-3;
    parameter real vsat           = 0.419      from (0:inf);
    parameter real vcm            = 0.696;
    parameter real rout           = 10.0       from (0:inf);

    // comparator
    parameter real vcomp_off      = 0.0;
    parameter real comp_width     = 0.5e-3     from (0:inf);
    parameter real comp_tau       = 15e-9      from (0:inf);
    parameter real logic_width    = 0.02       from (0:inf);

    branch (in, loop) regulation;

    analog function real degeneration;
        input vctrl_v, minimum, slope, von, soft;
        real vctrl_v, minimum, slope, von, soft, x;
        begin
            x = (vctrl_v - von) / soft;
            degeneration = minimum + slope * soft * (x > 40 ? x : ln(1 + exp(x)));
        end
    endfunction

    real supply, threshold, rloop, ratio, ratio_ref, gain_db, gain, scale, isig;
    real b0, b1, b2, b3, b4, b5, search;
    real vstatic, vdiff, decision;

    analog begin
        supply = V(vdd, vss);
        threshold = supply / 2;

        // Input: the common-gate device alone (rin_hf), the regulation loop's
        // branch (rloop and lin), which together give rin at DC, and cin.
        // Only cin's current misses the buffer's output.
        rloop = 1 / (1 / rin - 1 / rin_hf);
        I(in, vss) <+ (V(in, vss) - vin_dc) / rin_hf;
        V(regulation) <+ lin * ddt(I(regulation));
        I(loop, vss) <+ (V(loop, vss) - vin_dc) / rloop;
        I(in, vss) <+ cin * ddt(V(in, vss));
        isig = (V(in, vss) - vin_dc) / rin_hf + I(regulation);

        // transimpedance, with the buffer's second-order roll-off at fb
        I(slope) <+ V(slope) - ddt(V(buffered)) / (2 * `M_PI * fb);
        I(buffered) <+ V(buffered) + V(slope) / qb - rt * isig;
        I(buffered) <+ ddt(V(slope)) / (2 * `M_PI * fb);

        // Each stage gives gain_max_db / 3 times r / (1 + r), where r is twice
        // the degeneration conductance over the pair's gm and the triode adds
        // a softplus of Vctrl to it.
        ratio = degeneration(V(vctrl, vss), gain_ratio_min, gain_slope, gain_von, gain_soft);
        ratio_ref = degeneration(gain_ref_v, gain_ratio_min, gain_slope, gain_von, gain_soft);
        gain_db = gain_max_db + 60 * log(ratio / (1 + ratio));
        gain = pow(10, gain_db / 20);

        // trim enters at the buffer's loads, so it scales with all three stages
        scale = pow((ratio / (1 + ratio)) / (ratio_ref / (1 + ratio_ref)), 3);

        // code bits and done
        b0 = 0.5 * (1 + tanh((V(d0, vss) - threshold) / logic_width));
        b1 = 0.5 * (1 + tanh((V(d1, vss) - threshold) / logic_width));
        b2 = 0.5 * (1 + tanh((V(d2, vss) - threshold) / logic_width));
        b3 = 0.5 * (1 + tanh((V(d3, vss) - threshold) / logic_width));
        b4 = 0.5 * (1 + tanh((V(d4, vss) - threshold) / logic_width));
        b5 = 0.5 * (1 + tanh((V(d5, vss) - threshold) / logic_width));
        search = 0.5 * (1 - tanh((V(done, vss) - threshold) / logic_width));

        vstatic = voff + dac_w0 * b0 + dac_w1 * b1 + dac_w2 * b2 + dac_w3 * b3
                  + dac_w4 * b4 + dac_w5 * (b5 - 1) + dac_shift * search;

        // stage 3 compresses signal and trim alike, then two real poles
        I(pole1) <+ V(pole1) - vsat * tanh((gain * V(buffered) + scale * vstatic) / vsat);
        I(pole1) <+ ddt(V(pole1)) / (2 * `M_PI * fp1);
        I(pole2) <+ V(pole2) - V(pole1);
        I(pole2) <+ ddt(V(pole2)) / (2 * `M_PI * fp2);
        vdiff = V(pole2);

        // outputs
        I(outp, vss) <+ (V(outp, vss) - (vcm + vdiff / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (vcm - vdiff / 2)) / rout;

        // comparator: input filter, then a smooth decision
        I(filtered) <+ V(filtered) - vdiff;
        I(filtered) <+ ddt(V(filtered)) * comp_tau;
        decision = 0.5 * (1 + tanh((V(filtered) - vcomp_off) / comp_width));
        I(comp, vss) <+ (V(comp, vss) - supply * decision) / rout;
    end
endmodule

// ============================================================================
// maulband.va    Behavioural model of the maulband filter
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module maulband(vdd, vss, inp, inn, outp, outn, en, test, cap0, cap1, cap2, cap3, cmp);

    inout      vdd, vss;
    input      inp, inn, en, test, cap0, cap1, cap2, cap3;
    output     outp, outn, cmp;
    electrical vdd, vss, inp, inn, outp, outn, en, test, cap0, cap1, cap2, cap3, cmp;

    // integrator states, wake envelope and detector levels
    electrical n_low, n_band, p_low, p_band, envelope, level_in, level_out;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------

    // first section (ssf_n), fitted at codes 0 and 15
    parameter real f0n_0     = 330e6  from (0:inf);
    parameter real f0n_15    = 180e6  from (0:inf);
    parameter real qn_0      = 0.6    from (0:inf);
    parameter real qn_15     = 0.6    from (0:inf);
    parameter real fzn_0     = 900e6  from (0:inf);
    parameter real fzn_15    = 490e6  from (0:inf);
    parameter real dzn_0     = 0.0;
    parameter real dzn_15    = 0.0;
    parameter real kn_0      = 0.9;
    parameter real kn_15     = 0.9;

    // second section (ssf_p)
    parameter real f0p_0     = 300e6  from (0:inf);
    parameter real f0p_15    = 165e6  from (0:inf);
    parameter real qp_0      = 1.7    from (0:inf);
    parameter real qp_15     = 1.7    from (0:inf);
    parameter real fzp_0     = 520e6  from (0:inf);
    parameter real fzp_15    = 285e6  from (0:inf);
    parameter real dzp_0     = 0.0;
    parameter real dzp_15    = 0.0;
    parameter real kp_0      = 0.9;
    parameter real kp_15     = 0.9;

    // buffer and output
    parameter real gain_buffer = 0.8;
    parameter real k3_0        = 0.0;                  // out - k3 out^3, 1/V^2, at codes 0 and 15
    parameter real k3_15       = 0.0;
    parameter real vcm_out     = 0.6;
    parameter real rout        = 10    from (0:inf);

    // every capacitance of both sections times this
    parameter real cap_scale   = 1.0   from (0:inf);

    // power
    parameter real tau_wake    = 15e-9 from (0:inf);
    parameter real idd_active  = 3.8e-3;
    parameter real idd_down    = 1.6e-6;

    // test detector: trip below the pass-band gain, rectifier time constant
    parameter real trip_db     = -3.0;
    parameter real tau_detect  = 30e-9 from (0:inf);

    // logic inputs and numerics
    parameter real logic_width = 0.02  from (0:inf);
    parameter real cmp_width   = 1e-3  from (0:inf);
    parameter real gscale      = 1e-3  from (0:inf);

    // ------------------------------------------------------------------------
    // Array law
    // ------------------------------------------------------------------------

    // straight line between the fits at codes 0 and 15
    analog function real law;
        input at0, at15, share;
        real  at0, at15, share;
        law = at0 + share * (at15 - at0);
    endfunction

    // ------------------------------------------------------------------------
    // Variables
    // ------------------------------------------------------------------------

    real threshold, code, share;
    real w0n, qn, wzn, dzn, kn, w0p, qp, wzp, dzp, kp, k3;
    real x, high_n, y_n, high_p, y_p, y, out, on;
    real gain_dc, reference, tested;

    analog begin

        // code from the four inputs
        threshold = V(vdd, vss) / 2;
        code = 0.5 * (1 + tanh((V(cap0, vss) - threshold) / logic_width))
             + 1.0 * (1 + tanh((V(cap1, vss) - threshold) / logic_width))
             + 2.0 * (1 + tanh((V(cap2, vss) - threshold) / logic_width))
             + 4.0 * (1 + tanh((V(cap3, vss) - threshold) / logic_width));
        share = code / 15;

        // The switched units add capacitance in proportion to the code, so
        // the periods 1/f0 and 1/fz are linear in the code, not f0 and fz.
        w0n = 2 * `M_PI / (cap_scale * law(1 / f0n_0, 1 / f0n_15, share));
        wzn = 2 * `M_PI / (cap_scale * law(1 / fzn_0, 1 / fzn_15, share));
        qn  = law(qn_0, qn_15, share);
        dzn = law(dzn_0, dzn_15, share);
        kn  = law(kn_0, kn_15, share);
        w0p = 2 * `M_PI / (cap_scale * law(1 / f0p_0, 1 / f0p_15, share));
        wzp = 2 * `M_PI / (cap_scale * law(1 / fzp_0, 1 / fzp_15, share));
        qp  = law(qp_0, qp_15, share);
        dzp = law(dzp_0, dzp_15, share);
        kp  = law(kp_0, kp_15, share);
        k3  = law(k3_0, k3_15, share);

        // first section: k (w0/wz)^2 (s^2 + s wz dz + wz^2) / (s^2 + s w0/Q
        // + w0^2) as two integrators, k being the gain at DC and dz the
        // damping of the zero
        x = V(inp, inn);
        I(n_low)  <+ gscale * (ddt(V(n_low)) / w0n - V(n_band));
        I(n_band) <+ gscale * (ddt(V(n_band)) / w0n - (x - V(n_low) - V(n_band) / qn));
        high_n = x - V(n_low) - V(n_band) / qn;
        y_n = kn * (w0n * w0n / (wzn * wzn)) * (high_n + dzn * (wzn / w0n) * V(n_band))
            + kn * V(n_low);

        // second section
        I(p_low)  <+ gscale * (ddt(V(p_low)) / w0p - V(p_band));
        I(p_band) <+ gscale * (ddt(V(p_band)) / w0p - (y_n - V(p_low) - V(p_band) / qp));
        high_p = y_n - V(p_low) - V(p_band) / qp;
        y_p = kp * (w0p * w0p / (wzp * wzp)) * (high_p + dzp * (wzp / w0p) * V(p_band))
            + kp * V(p_low);

        // buffer with its third-order term
        y = gain_buffer * y_p;
        out = y - k3 * y * y * y;

        // wake envelope
        on = 0.5 * (1 + tanh((V(en, vss) - threshold) / logic_width));
        I(envelope) <+ gscale * (tau_wake * ddt(V(envelope)) - (on - V(envelope)));

        I(outp, vss) <+ (V(outp, vss) - V(envelope) * (vcm_out + out / 2)) / rout;
        I(outn, vss) <+ (V(outn, vss) - V(envelope) * (vcm_out - out / 2)) / rout;
        I(vdd, vss)  <+ idd_down + V(envelope) * (idd_active - idd_down);

        // test detector: full-wave levels of the input and the output, and
        // cmp high while the output lies below the trip
        tested = 0.5 * (1 + tanh((V(test, vss) - threshold) / logic_width));
        I(level_in)  <+ gscale * (tau_detect * ddt(V(level_in)) - (abs(x) - V(level_in)));
        I(level_out) <+ gscale * (tau_detect * ddt(V(level_out)) - (abs(V(outp, outn)) - V(level_out)));
        gain_dc = abs(kn * kp * gain_buffer);
        reference = pow(10, trip_db / 20) * gain_dc * V(level_in);
        I(cmp, vss) <+ (V(cmp, vss) - V(vdd, vss) * tested
                        * 0.5 * (1 + tanh((reference - V(level_out)) / cmp_width))) / rout;

    end

endmodule

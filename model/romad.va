// Romad amplifier (romad_amp ports), a behavioural model for OpenVAF; parameters come from romad_model fits
`include "disciplines.vams"
`include "constants.vams"

module romad(vdd, vss, inp, inn, out, pd, trim5, trim4, trim3, trim2, trim1, trim0);
    inout vdd, vss, inp, inn, out, pd, trim5, trim4, trim3, trim2, trim1, trim0;
    electrical vdd, vss, inp, inn, out, pd, trim5, trim4, trim3, trim2, trim1, trim0;

    // n1: first-stage integrator, in volts of output; n2: after the second pole; bias: bias fraction
    electrical n1, n2, bias;

    // small signal, at mid-scale with the 4 pF load and the divider
    parameter real a0 = 5000 from (1:inf);
    parameter real fp1 = 3e3 from (0:inf);
    parameter real fp2 = 30e6 from (0:inf);
    parameter real fz = 1e9 from (0:inf);
    parameter real cc = 2e-12 from (0:inf);
    parameter real vmid = 0.9;
    parameter real vcm_mid = 0.45;

    // large signal
    parameter real isat = 30e-6 from (0:inf);
    parameter real isource = 180e-6 from (0:inf);
    parameter real isink = 5e-3 from (0:inf);
    parameter real headroom = 0.2 from [0:inf);
    parameter real footroom = 0.05 from [0:inf);

    // gm1 against input level, gain against output level: 1 + k1 x + k2 x^2
    parameter real gm1_k1 = 0;
    parameter real gm1_k2 = 0;
    parameter real gout_k1 = 0;
    parameter real gout_k2 = 0;

    // offset, input-referred: a polynomial in the input level at code zero, then the weight of each magnitude bit.
    // Outside vcm_low to vcm_high the polynomial holds its end values, because a degree-6 fit grows fast past its range.
    parameter real vos0 = 0;
    parameter real vos_k1 = 0;
    parameter real vos_k2 = 0;
    parameter real vos_k3 = 0;
    parameter real vos_k4 = 0;
    parameter real vos_k5 = 0;
    parameter real vos_k6 = 0;
    parameter real vcm_low = 0.25;
    parameter real vcm_high = 0.65;
    parameter real trim_w0 = 0.3e-3;
    parameter real trim_w1 = 0.6e-3;
    parameter real trim_w2 = 1.2e-3;
    parameter real trim_w3 = 2.4e-3;
    parameter real trim_w4 = 4.8e-3;

    // power-down and supply
    parameter real tau_wake = 300e-9 from (0:inf);
    parameter real iq = 226e-6 from [0:inf);
    parameter real gpark = 10e-3 from (0:inf);

    real supply, vsoft, gm1, g0, x, vcm, y, vid, vos, sign, on, s, i1max, i1, ileak, iclamp;
    real tauz, tau2, drive, isrc, isnk, iout, park;

    analog function real bit;
        input level, supply;
        real level, supply;
        bit = 0.5 * (1 + tanh((level - 0.5 * supply) / 0.02));
    endfunction

    analog begin
        supply = V(vdd, vss);
        vsoft = 0.025;

        // bias fraction: 0 parked, 1 awake, first order in tau_wake
        on = 1 - bit(V(pd, vss), supply);
        I(bias) <+ V(bias) - on;
        I(bias) <+ ddt(tau_wake * V(bias));
        s = min(max(V(bias), 0), 1);

        // offset against input level and trim code: the sign bit picks the direction, 1 raises out
        vcm = V(inp, vss) - vcm_mid;
        y = min(max(V(inp, vss), vcm_low), vcm_high) - vcm_mid;
        sign = 2 * bit(V(trim5, vss), supply) - 1;
        vos = vos0 + y * (vos_k1 + y * (vos_k2 + y * (vos_k3 + y * (vos_k4 + y * (vos_k5 + y * vos_k6)))))
            + sign * (trim_w0 * bit(V(trim0, vss), supply) + trim_w1 * bit(V(trim1, vss), supply)
            + trim_w2 * bit(V(trim2, vss), supply) + trim_w3 * bit(V(trim3, vss), supply)
            + trim_w4 * bit(V(trim4, vss), supply));

        // first stage: gm1 = 2 pi a0 fp1 cc, shaped by the input level, saturating at isat (slew isat/cc)
        gm1 = `M_TWO_PI * a0 * fp1 * cc * (1 + gm1_k1 * vcm + gm1_k2 * vcm * vcm);
        vid = V(inp, inn) + vos;
        // the 1e-6 floors keep tanh defined while parked
        i1max = isat * (s + 1e-6);
        i1 = i1max * tanh(s * gm1 * vid / i1max);

        // integrator: cc dv/dt = i1 - ileak(v), with dileak/dv = g0 (1 + gout_k1 x + gout_k2 x^2), so a0 at vmid
        x = V(n1, vss) - vmid;
        g0 = `M_TWO_PI * fp1 * cc;
        ileak = g0 * (x + gout_k1 * x * x / 2 + gout_k2 * x * x * x / 3);

        // swing limits of the integrator, soft diodes at the rails
        iclamp = 1e-9 * (limexp((V(n1, vss) - (supply - headroom)) / vsoft) - limexp((footroom - V(n1, vss)) / vsoft));

        // parked: n1 follows out, and out is held at vss
        park = gpark * (1 - s) * (1 - s);

        I(n1, vss) <+ -i1 + ileak + iclamp + park * V(n1, out);
        I(n1, vss) <+ ddt(cc * V(n1, vss));

        // second pole and the compensation zero: tau2 dv2/dt + v2 = v1 + tauz dv1/dt
        tauz = 1 / (`M_TWO_PI * fz);
        tau2 = 1 / (`M_TWO_PI * fp2);
        I(n2, vss) <+ V(n2, vss) - V(n1, vss);
        I(n2, vss) <+ ddt(tau2 * V(n2, vss) - tauz * V(n1, vss));

        // output: a 1 S follower of n2, stiff against the load, sourcing at most M6's current
        drive = V(n2, out);
        isrc = isource * (s + 1e-6);
        isnk = isink * (s + 1e-6);
        if (drive > 0)
            iout = isrc * tanh(drive / isrc);
        else
            iout = isnk * tanh(drive / isnk);
        I(out, vss) <+ -iout + park * V(out, vss);

        // supply current
        I(vdd, vss) <+ s * iq;
    end
endmodule

// SUSTEP behavioural DCO: dco_core, dco_buf and the CML counter's outputs in one model. The model bench
// (model/run.py) measures the transistor ring at each corner (model/dco_fit.sp) and writes the fit into this
// model's card in its run folder.
//
// Period law. The ring's period is R*C and both banks add capacitance, so the period, not the frequency, is
// near linear in the codes:
//     Tfit(b, f) = tb0 + tb1*b + tb2*b^2 - kf*(f - 128)        every band: the bands' fit at fine 128
//     Tk(f)      = band sk as measured at fine 0, 64, 128, 192 and 255, linear between those codes
//     T(b, f)    = Tfit(b, f) + sum_k max(0, 1 - |b - sk|) * (Tk(f) - Tfit(sk, f))     exact at a measured band
//     T          = T(b, f) * (1 + tc * V(dt) + tc2 * V(dt)^2)   V(dt): temperature change since the fit, K (1 V = 1 K)
// The temperature law is the quadratic through the fit's temperature and two more 20 C apart (the ring's TC
// bends: rhigh's second-order term, review R46).
// Phase, in cycles, integrated on the internal node phi:   d(phi)/dt = on(ten) / T
//
// Outputs, smooth functions of phi (OpenVAF is continuous-time only: no cross, timer, transition, absdelay):
//   pair k of the buffered ring phases, ph(k) - ph(k+3), k = 0, 1, 2, rises at phi = rk and falls at phi = fk
//   (mod 1; r0 = 0 defines phi, the TDC's thresholds as measured): D = tanh(ksh*(sin(2*pi*(phi - ck)) - sk)),
//   ck = (rk + fk)/2 - 1/4, sk = cos(pi*(fk - rk));  ph(k) = vcm + vsw/2*D, ph(k+3) = vcm - vsw/2*D
//   counter: xq = phi - tq/T (tq: the counter's delay from pair 0's rise to q0's toggle)
//     q0 = floor(xq) mod 2, q0b = q0(xq + 1/2) (the master latch), q(k) = floor(xq / 2^k) mod 2
//     q0, q0b, q1 as differential pairs at the ring's levels; cq1..cq6 and ckv8 (= q2) at CMOS levels.
// Codes b0..b4, f0..f7 and ten are CMOS inputs judged at VDD/2; ten low stops the phase (tails off).

`include "constants.vams"
`include "disciplines.vams"

// smooth 0..1 step of a CMOS input, 20 mV wide around VDD/2
`define ON(v, vh) (0.5 * (1.0 + tanh(((v) - (vh)) / 0.02)))
// smooth +-1 square wave of phase x (cycles of the bit), sharp near its crossings
`define SQ(x, k) tanh((k) * sin(`M_PI * (x)))

module dco(b0, b1, b2, b3, b4, f0, f1, f2, f3, f4, f5, f6, f7, ten, dt,
           ph0, ph1, ph2, ph3, ph4, ph5, q0_p, q0_n, q0b_p, q0b_n, q1_p, q1_n,
           cq1, cq2, cq3, cq4, cq5, cq6, ckv8, vdd, vss);
    inout b0, b1, b2, b3, b4, f0, f1, f2, f3, f4, f5, f6, f7, ten, dt;
    inout ph0, ph1, ph2, ph3, ph4, ph5, q0_p, q0_n, q0b_p, q0b_n, q1_p, q1_n;
    inout cq1, cq2, cq3, cq4, cq5, cq6, ckv8, vdd, vss;
    electrical b0, b1, b2, b3, b4, f0, f1, f2, f3, f4, f5, f6, f7, ten, dt;
    electrical ph0, ph1, ph2, ph3, ph4, ph5, q0_p, q0_n, q0b_p, q0b_n, q1_p, q1_n;
    electrical cq1, cq2, cq3, cq4, cq5, cq6, ckv8, vdd, vss;
    electrical phi;                     // integrated phase, 1 V = 1 DCO cycle

    // the bands' fit at fine 128 and the mean fine slope (defaults: the plan's first cut, 1.2 to 4.6 GHz)
    parameter real tb0 = 818e-12;
    parameter real tb1 = -18.9e-12;
    parameter real tb2 = 0.0;
    parameter real kf  = 0.118e-12 from [0:inf);
    // up to six measured bands (sk = -1: slot unused), periods at fine 0, 64, 128, 192, 255
    parameter real s0 = -1, s0t0 = 0, s0t1 = 0, s0t2 = 0, s0t3 = 0, s0t4 = 0;
    parameter real s1 = -1, s1t0 = 0, s1t1 = 0, s1t2 = 0, s1t3 = 0, s1t4 = 0;
    parameter real s2 = -1, s2t0 = 0, s2t1 = 0, s2t2 = 0, s2t3 = 0, s2t4 = 0;
    parameter real s3 = -1, s3t0 = 0, s3t1 = 0, s3t2 = 0, s3t3 = 0, s3t4 = 0;
    parameter real s4 = -1, s4t0 = 0, s4t1 = 0, s4t2 = 0, s4t3 = 0, s4t4 = 0;
    parameter real s5 = -1, s5t0 = 0, s5t1 = 0, s5t2 = 0, s5t3 = 0, s5t4 = 0;
    parameter real tc  = 0.0;                      // relative period slope at the fit's temperature, 1/K
    parameter real tc2 = 0.0;                      // and its second-order term, 1/K^2
    // the TDC's thresholds: crossings of the pairs, cycles after pair 0's rise
    parameter real r1 = 1.0 / 6, r2 = 2.0 / 6, f0x = 3.0 / 6, f1x = 4.0 / 6, f2x = 5.0 / 6;
    parameter real tq  = 25e-12;                   // counter delay: pair 0's rise to q0's toggle, s
    parameter real phi0 = 0.25;                    // phase at t = 0, cycles: every output defined
    parameter real vcm = 0.75;                     // level of the pairs: common mode
    parameter real vsw = 0.4;                      // and single-ended swing, peak to peak
    parameter real ksh = 2.0;                      // ring-phase edge sharpness (sine-like ring)
    parameter real kq  = 10.0;                     // counter edge sharpness (about T/30 wide)

    real vh, band, fine, en, tper, freq, x, xq, a, s0q, s0bq, s1q;

    // period through five measured codes, linear between them
    analog function real pwl5;
        input f, t0, t1, t2, t3, t4;
        real f, t0, t1, t2, t3, t4;
        begin
            if (f < 64)       pwl5 = t0 + (t1 - t0) * f / 64;
            else if (f < 128) pwl5 = t1 + (t2 - t1) * (f - 64) / 64;
            else if (f < 192) pwl5 = t2 + (t3 - t2) * (f - 128) / 64;
            else              pwl5 = t3 + (t4 - t3) * (f - 192) / 63;
        end
    endfunction

    // the fitted law
    analog function real tfit;
        input b, f, tb0, tb1, tb2, kf;
        real b, f, tb0, tb1, tb2, kf;
        tfit = tb0 + tb1 * b + tb2 * b * b - kf * (f - 128);
    endfunction

    // a measured band's share at band code b: 1 at the band, 0 one band away or more
    analog function real share;
        input b, s;
        real b, s;
        share = (s < 0) ? 0.0 : max(0.0, 1.0 - abs(b - s));
    endfunction

    // one pair of ring phases: +-1, rising at phase r, falling at phase f (cycles)
    analog function real pair;
        input x, r, f, k;
        real x, r, f, k;
        pair = tanh(k * (sin(2 * `M_PI * (x - (r + f) / 2 + 0.25)) - cos(`M_PI * (f - r))));
    endfunction

    analog begin
        vh = V(vdd, vss) / 2.0;
        band = `ON(V(b0, vss), vh) + 2 * `ON(V(b1, vss), vh) + 4 * `ON(V(b2, vss), vh)
             + 8 * `ON(V(b3, vss), vh) + 16 * `ON(V(b4, vss), vh);
        fine = `ON(V(f0, vss), vh) + 2 * `ON(V(f1, vss), vh) + 4 * `ON(V(f2, vss), vh)
             + 8 * `ON(V(f3, vss), vh) + 16 * `ON(V(f4, vss), vh) + 32 * `ON(V(f5, vss), vh)
             + 64 * `ON(V(f6, vss), vh) + 128 * `ON(V(f7, vss), vh);
        en = `ON(V(ten, vss), vh);

        tper = tfit(band, fine, tb0, tb1, tb2, kf)
             + share(band, s0) * (pwl5(fine, s0t0, s0t1, s0t2, s0t3, s0t4) - tfit(s0, fine, tb0, tb1, tb2, kf))
             + share(band, s1) * (pwl5(fine, s1t0, s1t1, s1t2, s1t3, s1t4) - tfit(s1, fine, tb0, tb1, tb2, kf))
             + share(band, s2) * (pwl5(fine, s2t0, s2t1, s2t2, s2t3, s2t4) - tfit(s2, fine, tb0, tb1, tb2, kf))
             + share(band, s3) * (pwl5(fine, s3t0, s3t1, s3t2, s3t3, s3t4) - tfit(s3, fine, tb0, tb1, tb2, kf))
             + share(band, s4) * (pwl5(fine, s4t0, s4t1, s4t2, s4t3, s4t4) - tfit(s4, fine, tb0, tb1, tb2, kf))
             + share(band, s5) * (pwl5(fine, s5t0, s5t1, s5t2, s5t3, s5t4) - tfit(s5, fine, tb0, tb1, tb2, kf));
        tper = tper * (1.0 + tc * V(dt, vss) + tc2 * V(dt, vss) * V(dt, vss));
        if (tper < 20e-12) tper = 20e-12;          // guard only: far outside any code
        freq = 1.0 / tper;

        // phase integrator, 1e-12 scales the node's charge. The operating point (also the one a transient
        // starts from, where analysis("static") is false but time is 0) holds phi = phi0.
        I(phi) <+ 1e-12 * ddt(V(phi));
        if (analysis("static") || $abstime <= 0)
            I(phi) <+ V(phi) - phi0;
        else
            I(phi) <+ -1e-12 * freq * en;

        x = V(phi);
        a = vsw / 2.0;
        V(ph0, vss) <+ vcm + a * pair(x, 0.0, f0x, ksh);
        V(ph3, vss) <+ vcm - a * pair(x, 0.0, f0x, ksh);
        V(ph1, vss) <+ vcm + a * pair(x, r1, f1x, ksh);
        V(ph4, vss) <+ vcm - a * pair(x, r1, f1x, ksh);
        V(ph2, vss) <+ vcm + a * pair(x, r2, f2x, ksh);
        V(ph5, vss) <+ vcm - a * pair(x, r2, f2x, ksh);

        // counter: q(k) = floor(xq / 2^k) mod 2 = (1 - SQ(xq / 2^k)) / 2
        xq = x - tq * freq;
        s0q  = -`SQ(xq, kq);
        s0bq = -`SQ(xq + 0.5, kq);
        s1q  = -`SQ(xq / 2, 2 * kq);
        V(q0_p, vss)  <+ vcm + a * s0q;  V(q0_n, vss)  <+ vcm - a * s0q;
        V(q0b_p, vss) <+ vcm + a * s0bq; V(q0b_n, vss) <+ vcm - a * s0bq;
        V(q1_p, vss)  <+ vcm + a * s1q;  V(q1_n, vss)  <+ vcm - a * s1q;
        V(cq1, vss) <+ vh * (1 - `SQ(xq / 2, 2 * kq));
        V(cq2, vss) <+ vh * (1 - `SQ(xq / 4, 4 * kq));
        V(cq3, vss) <+ vh * (1 - `SQ(xq / 8, 8 * kq));
        V(cq4, vss) <+ vh * (1 - `SQ(xq / 16, 16 * kq));
        V(cq5, vss) <+ vh * (1 - `SQ(xq / 32, 32 * kq));
        V(cq6, vss) <+ vh * (1 - `SQ(xq / 64, 64 * kq));
        V(ckv8, vss) <+ vh * (1 - `SQ(xq / 4, 4 * kq));
    end
endmodule

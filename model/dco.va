// SUSTEP behavioural DCO: dco_core, dco_buf and the CML counter's outputs in one model.
//
// The ring's period is linear in both codes (T ~ R*C, and the band and fine banks add capacitance in
// equal steps), so the model is written in the period domain:
//
//     T(band, fine) = (tp0 - kb*band - kf*fine) * (1 + tc*(temp - 27 C + V(dt)))
//     f = 1/T,   d(phi)/dt = f * on(ten)
//
// phi is the DCO phase in cycles, integrated on the internal node phi (continuous time only: OpenVAF
// has no working cross, timer, transition, idtmod or absdelay). Every output is a smooth function of
// phi, so the solver sees no event:
//   ph(k)   = vcm + vsw/2 * tanh(ksh * sin(2*pi*(phi - k/6)))      ring phase k lags ph0 by T/6;
//             ph0 rises where phi is an integer (a "rising DCO edge")
//   q0      = floor(phi) mod 2                q0 toggles on each rising DCO edge
//   q0b     = q0(phi + 1/2)                   master latch of q0: toggles on each falling edge
//   q(k)    = floor(phi / 2^k) mod 2          ripple counter, q(k+1) toggles when q(k) falls
//   ckv8    = q2 (DCO/8), CMOS
// q0, q0b, q1 come as SH differential pairs (like ph0..ph5); cq1..cq6 are the count bits at CMOS
// levels, for the behavioural counter register. Codes b0..b4, f0..f7 and ten are CMOS inputs
// judged at VDD/2. The tail enable ten stops the phase (tails off: the ring does not run).
// V(dt) is a temperature offset in kelvin (1 V = 1 K), so a transient can ramp the temperature.
// The optional table tb0..tb31 (period at fine 0, per band; 0 = use the linear law) takes the
// band periods fitted from the transistor DCO bench.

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

    // period law at 27 C (first cut from the plan: 1.2 GHz at band 0 fine 0, 4.6 GHz at 31/255;
    // fine range 30 ps = 9.6% of T at 3.2 GHz; band step 18.9 ps = 0.63 of the fine range)
    parameter real tp0 = 833e-12 from (0:inf);     // period at band 0, fine 0
    parameter real kb  = 18.9e-12 from [0:inf);    // period step per band LSB
    parameter real kf  = 0.118e-12 from [0:inf);   // period step per fine LSB
    parameter real tc  = 0.0;                      // relative period slope, 1/K
    parameter real tnom_c = 27.0;                  // temperature of tp0, kb, kf, in C
    parameter real tq  = 25e-12;                   // q0 and the count bits lag ph0 (counter delay, inside sixth 0)
    parameter real phi0 = 0.25;                    // phase at t = 0, cycles: every output defined
    parameter real vcm = 0.75;                     // SH common mode
    parameter real vsw = 0.4;                      // SH single-ended swing, peak to peak
    parameter real ksh = 2.0;                      // ring-phase edge sharpness (sine-like ring)
    parameter real kq  = 10.0;                     // counter edge sharpness (about T/30 wide)
    // per-band periods at fine 0 (0: the linear law)
    parameter real tb0 = 0, tb1 = 0, tb2 = 0, tb3 = 0, tb4 = 0, tb5 = 0, tb6 = 0, tb7 = 0;
    parameter real tb8 = 0, tb9 = 0, tb10 = 0, tb11 = 0, tb12 = 0, tb13 = 0, tb14 = 0, tb15 = 0;
    parameter real tb16 = 0, tb17 = 0, tb18 = 0, tb19 = 0, tb20 = 0, tb21 = 0, tb22 = 0, tb23 = 0;
    parameter real tb24 = 0, tb25 = 0, tb26 = 0, tb27 = 0, tb28 = 0, tb29 = 0, tb30 = 0, tb31 = 0;

    real vh, vd, band, fine, bandi, tband, tper, freq, en, x, xq, a, s0, s0b, s1, tlo, thi, fr;
    integer ib;

    analog begin
        vd = V(vdd, vss);
        vh = vd / 2.0;

        band = `ON(V(b0, vss), vh) + 2 * `ON(V(b1, vss), vh) + 4 * `ON(V(b2, vss), vh)
             + 8 * `ON(V(b3, vss), vh) + 16 * `ON(V(b4, vss), vh);
        fine = `ON(V(f0, vss), vh) + 2 * `ON(V(f1, vss), vh) + 4 * `ON(V(f2, vss), vh)
             + 8 * `ON(V(f3, vss), vh) + 16 * `ON(V(f4, vss), vh) + 32 * `ON(V(f5, vss), vh)
             + 64 * `ON(V(f6, vss), vh) + 128 * `ON(V(f7, vss), vh);
        en = `ON(V(ten, vss), vh);

        // band period at fine 0: the table where given, interpolated between the two bands that a
        // moving band code passes through, else the linear law
        ib = floor(band);
        if (ib > 30) ib = 30;
        if (ib < 0) ib = 0;
        fr = band - ib;
        case (ib)
            0: begin tlo = tb0; thi = tb1; end
            1: begin tlo = tb1; thi = tb2; end
            2: begin tlo = tb2; thi = tb3; end
            3: begin tlo = tb3; thi = tb4; end
            4: begin tlo = tb4; thi = tb5; end
            5: begin tlo = tb5; thi = tb6; end
            6: begin tlo = tb6; thi = tb7; end
            7: begin tlo = tb7; thi = tb8; end
            8: begin tlo = tb8; thi = tb9; end
            9: begin tlo = tb9; thi = tb10; end
            10: begin tlo = tb10; thi = tb11; end
            11: begin tlo = tb11; thi = tb12; end
            12: begin tlo = tb12; thi = tb13; end
            13: begin tlo = tb13; thi = tb14; end
            14: begin tlo = tb14; thi = tb15; end
            15: begin tlo = tb15; thi = tb16; end
            16: begin tlo = tb16; thi = tb17; end
            17: begin tlo = tb17; thi = tb18; end
            18: begin tlo = tb18; thi = tb19; end
            19: begin tlo = tb19; thi = tb20; end
            20: begin tlo = tb20; thi = tb21; end
            21: begin tlo = tb21; thi = tb22; end
            22: begin tlo = tb22; thi = tb23; end
            23: begin tlo = tb23; thi = tb24; end
            24: begin tlo = tb24; thi = tb25; end
            25: begin tlo = tb25; thi = tb26; end
            26: begin tlo = tb26; thi = tb27; end
            27: begin tlo = tb27; thi = tb28; end
            28: begin tlo = tb28; thi = tb29; end
            29: begin tlo = tb29; thi = tb30; end
            default: begin tlo = tb30; thi = tb31; end
        endcase
        if (tlo > 0 && thi > 0)
            tband = tlo + fr * (thi - tlo);
        else
            tband = tp0 - kb * band;

        tper = (tband - kf * fine) * (1.0 + tc * ($temperature - (tnom_c + 273.15) + V(dt, vss)));
        if (tper < 20e-12) tper = 20e-12;          // guard only: far outside any code
        freq = 1.0 / tper;

        // phase integrator, 1e-12 scales the node's charge. The operating point (also the one a
        // transient starts from, where analysis("static") is false but time is 0) holds phi = phi0;
        // the charge term is always there, so the transient starts from that state.
        I(phi) <+ 1e-12 * ddt(V(phi));
        if (analysis("static") || $abstime <= 0)
            I(phi) <+ V(phi) - phi0;
        else
            I(phi) <+ -1e-12 * freq * en;

        x = V(phi);
        a = vsw / 2.0;
        V(ph0, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * x));
        V(ph1, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * (x - 1.0 / 6)));
        V(ph2, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * (x - 2.0 / 6)));
        V(ph3, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * (x - 3.0 / 6)));
        V(ph4, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * (x - 4.0 / 6)));
        V(ph5, vss) <+ vcm + a * tanh(ksh * sin(2 * `M_PI * (x - 5.0 / 6)));

        // counter: phase seen by the counter, q(k) = floor(xq / 2^k) mod 2 = (1 - SQ(xq/2^k)) / 2
        xq = x - tq * freq;
        s0  = -`SQ(xq, kq);
        s0b = -`SQ(xq + 0.5, kq);
        s1  = -`SQ(xq / 2, 2 * kq);
        V(q0_p, vss)  <+ vcm + a * s0;  V(q0_n, vss)  <+ vcm - a * s0;
        V(q0b_p, vss) <+ vcm + a * s0b; V(q0b_n, vss) <+ vcm - a * s0b;
        V(q1_p, vss)  <+ vcm + a * s1;  V(q1_n, vss)  <+ vcm - a * s1;
        V(cq1, vss) <+ vh * (1 - `SQ(xq / 2, 2 * kq));
        V(cq2, vss) <+ vh * (1 - `SQ(xq / 4, 4 * kq));
        V(cq3, vss) <+ vh * (1 - `SQ(xq / 8, 8 * kq));
        V(cq4, vss) <+ vh * (1 - `SQ(xq / 16, 16 * kq));
        V(cq5, vss) <+ vh * (1 - `SQ(xq / 32, 32 * kq));
        V(cq6, vss) <+ vh * (1 - `SQ(xq / 64, 64 * kq));
        V(ckv8, vss) <+ vh * (1 - `SQ(xq / 4, 4 * kq));
    end
endmodule

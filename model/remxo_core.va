// ---------------------------------------------------------------
// remxo_core.va  Pierce core drain current and its bias
// ---------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Code inputs count as set above half the supply. The smooth step keeps
// the Jacobian finite when a code edge crosses the threshold.
`define BIT(node) (0.5 * (1 + tanh((V(node, s) - 0.5 * V(vdd, s)) / vbit)))

module remxo_core(d, g, s, vdd, c9, c8, c7, c6, c5, c4, c3, c2, c1, c0);
    inout d, g, s, vdd;
    input c9, c8, c7, c6, c5, c4, c3, c2, c1, c0;
    electrical d, g, s, vdd, c9, c8, c7, c6, c5, c4, c3, c2, c1, c0;

    // ---------------------------------------------------------------
    // Core NMOS, EKV interpolation
    // ---------------------------------------------------------------
    parameter real ispec = 1e-4;            // specific current (A)
    parameter real vt0   = 0.4;             // threshold at zero drain voltage (V)
    parameter real slope = 1.3;             // slope factor n
    parameter real dibl  = 0.02;            // threshold fall per volt of drain
    parameter real clm   = 0.1;             // channel-length modulation (1/V)
    parameter real theta = 0.0;             // mobility and velocity loss per root of forward current

    // ---------------------------------------------------------------
    // Bias source into the drain: I_nom plus the ladder, times K
    // ---------------------------------------------------------------
    parameter real inom  = 60e-6;           // current at code 0 (A)
    parameter real w0 = 0, w1 = 0, w2 = 0, w3 = 0, w4 = 0;
    parameter real w5 = 0, w6 = 0, w7 = 0, w8 = 0, w9 = 0;   // bit weights at the drain (A)
    parameter real gout  = 0.1;             // relative rise of the source current per volt below VDD
    parameter real vknee = 0.05;            // source compliance knee (V)
    parameter real vbit  = 0.02;            // code input transition width (V)

    real ut, vg, vd, vt, forward, reverse, idrain, ilad, ibias, vsd;

    analog begin
        ut = `P_K * $temperature / `P_Q;
        vg = V(g, s);
        vd = V(d, s);

        // drain current
        vt      = vt0 - dibl * vd;
        forward = pow(ln(1 + exp((vg - vt) / (2 * slope * ut))), 2);
        reverse = pow(ln(1 + exp((vg - vt - slope * vd) / (2 * slope * ut))), 2);
        idrain  = ispec * (forward - reverse) * (1 + clm * max(vd, 0)) / (1 + theta * sqrt(forward));

        // bias current of the code
        ilad  = w9 * `BIT(c9) + w8 * `BIT(c8) + w7 * `BIT(c7) + w6 * `BIT(c6) + w5 * `BIT(c5)
              + w4 * `BIT(c4) + w3 * `BIT(c3) + w2 * `BIT(c2) + w1 * `BIT(c1) + w0 * `BIT(c0);
        vsd   = V(vdd, d);
        ibias = (inom + ilad) * (1 + gout * vsd) * (1 - exp(-max(vsd, 0) / vknee));

        I(d, s)   <+ idrain;
        I(vdd, d) <+ ibias;
    end
endmodule

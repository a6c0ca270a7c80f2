// ---------------------------------------------------------------
// remxo_servo.va  XO level servo fitted from its loop response
// ---------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// Smooth corner of the output range, 10 mV wide
`define SOFTPLUS(x) (max(x, 0) + 0.01 * ln(1 + exp(-abs(x) / 0.01)))

// VB = vb0 + gain * H(s) * (V(xo) - vset), limited to [vbmin, vbmax],
// where H(s) = (1 + s/wz) / ((1 + s/wp1) (1 + s/wp2) (1 + s/wp3)) has
// unit DC gain.
// The dominant pole's state is held within 0.1 V of the output range,
// so the servo does not wind up while it rails, as its stages cannot.
module remxo_servo(xo, vb, vss);
    input xo;
    output vb;
    inout vss;
    electrical xo, vb, vss, lag, lead, pole, out;

    parameter real vset  = 0.55;            // XO level at VB = vb0 (V)
    parameter real vb0   = 0.3;             // output at XO = vset (V)
    parameter real gain  = 100;             // DC gain from XO to VB
    parameter real fp1   = 1e3;             // dominant pole (Hz)
    parameter real fz    = 35e3;            // lag zero (Hz)
    parameter real fp2   = 3e6;             // second pole (Hz)
    parameter real fp3   = 3e6;             // third pole (Hz)
    parameter real vbmin = 0.0;             // output range (V)
    parameter real vbmax = 1.0;
    parameter real rout  = 1e3;             // output resistance (ohm)

    real tau1, tau2, tau3, tauz, linear, high, low;

    analog begin
        tau1 = 1 / (2 * `M_PI * fp1);
        tau2 = 1 / (2 * `M_PI * fp2);
        tau3 = 1 / (2 * `M_PI * fp3);
        tauz = 1 / (2 * `M_PI * fz);

        // dominant pole, its state limited
        linear = vb0 + gain * (V(xo, vss) - vset);
        high   = vbmax + 0.1;
        low    = vbmin - 0.1;
        I(lag, vss) <+ ddt(tau1 * V(lag, vss)) + V(lag, vss) - linear
                     + 1e3 * (`SOFTPLUS(V(lag, vss) - high) - `SOFTPLUS(low - V(lag, vss)));

        // zero and second pole, then third pole
        I(lead, vss) <+ ddt(tau2 * V(lead, vss)) + V(lead, vss) - V(lag, vss) - tauz * ddt(V(lag, vss));
        I(pole, vss) <+ ddt(tau3 * V(pole, vss)) + V(pole, vss) - V(lead, vss);

        // output range
        I(out, vss) <+ V(out, vss) - (vbmin + `SOFTPLUS(V(pole, vss) - vbmin) - `SOFTPLUS(V(pole, vss) - vbmax));
        I(vb, vss)  <+ (V(vb, vss) - V(out, vss)) / rout;
    end
endmodule

// vilvec driver: complex gain with AM-AM and AM-PM on the squared envelope
`include "constants.vams"
`include "disciplines.vams"

module vilvec_driver(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical dq;

    parameter real freq = 24.125e9 from (0:inf);
    parameter real rp = 0.1 from [0:1);
    parameter real g_d = 1 from [0:inf);
    parameter real t_d = 0;
    parameter real a_sat = 1 from (0:inf);
    parameter integer n = 2 from [1:8];
    parameter real alpha = 0;
    parameter real beta = 0 from [0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real rout = 50 from (0:inf);

    real y, y90, y2, u, un, d, p, z;
    integer k;

    analog begin
        y = V(inp, inn);
        // The quadrature signal passes a pole at freq / rp and is corrected to lead y by exactly
        // 90 deg at freq. A bare ddt in every block would turn a source's corner into an impulse
        // a few blocks on, and the transient would stop.
        I(dq) <+ V(dq) + rp * ddt(V(dq)) / (2 * `M_PI * freq) - ddt(y) / (2 * `M_PI * freq);
        y90 = (1 + rp * rp) * V(dq) - rp * y;

        // compression in the squared envelope; the envelope itself has no derivative at zero
        y2 = y * y + y90 * y90;
        u = y2 / (a_sat * a_sat);
        un = 1;
        for (k = 0; k < n; k = k + 1)
            un = un * u;
        d = pow(1 + un, 1.0 / (2 * n));
        p = alpha * y2 / (1 + beta * y2);

        z = g_d * (cos((t_d + p) * `M_PI / 180) * y + sin((t_d + p) * `M_PI / 180) * y90) / d;

        // input load
        I(inp, inn) <+ V(inp, inn) / rin;
        I(inp, vss) <+ 1e-9 * V(inp, vss);
        I(inn, vss) <+ 1e-9 * V(inn, vss);

        // matched output: g_d * z across a matched load
        I(outp, vss) <+ (V(outp, vss) - z) / rout;
        I(outn, vss) <+ (V(outn, vss) + z) / rout;
    end
endmodule

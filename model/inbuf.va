// vilvec input buffer: termination, complex gain and compression on the squared envelope
`include "constants.vams"
`include "disciplines.vams"

module vilvec_inbuf(inp, inn, outp, outn, vss);
    inout inp, inn, outp, outn, vss;
    electrical inp, inn, outp, outn, vss;
    electrical dq;

    parameter real freq = 24.125e9 from (0:inf);
    parameter real rp = 0.1 from [0:1);
    parameter real g_in = 1 from [0:inf);
    parameter real t_in = 0;
    parameter real a_sat = 1 from (0:inf);
    parameter integer n = 2 from [1:8];
    parameter real alpha = 0;
    parameter real beta = 0 from [0:inf);
    parameter real rterm = 100 from (0:inf);
    parameter real cterm = 0 from [0:inf);
    parameter real rout = 1 from (0:inf);

    real x, x90, x2, u, un, d, p, y;
    integer k;

    analog begin
        x = V(inp, inn);
        // The quadrature signal passes a pole at freq / rp and is corrected to lead x by exactly
        // 90 deg at freq. A bare ddt in every block would turn a source's corner into an impulse
        // a few blocks on, and the transient would stop.
        I(dq) <+ V(dq) + rp * ddt(V(dq)) / (2 * `M_PI * freq) - ddt(x) / (2 * `M_PI * freq);
        x90 = (1 + rp * rp) * V(dq) - rp * x;

        x2 = x * x + x90 * x90;
        u = x2 / (a_sat * a_sat);
        un = 1;
        for (k = 0; k < n; k = k + 1)
            un = un * u;
        d = pow(1 + un, 1.0 / (2 * n));
        p = alpha * x2 / (1 + beta * x2);

        y = g_in * (cos((t_in + p) * `M_PI / 180) * x + sin((t_in + p) * `M_PI / 180) * x90) / d;

        // differential termination, with a weak path for the common mode
        I(inp, inn) <+ V(inp, inn) / rterm + cterm * ddt(V(inp, inn));
        I(inp, vss) <+ 1e-6 * V(inp, vss);
        I(inn, vss) <+ 1e-6 * V(inn, vss);

        I(outp, vss) <+ (V(outp, vss) - y / 2) / rout;
        I(outn, vss) <+ (V(outn, vss) + y / 2) / rout;
    end
endmodule

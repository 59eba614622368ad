// vilvec polyphase network: I follows the input, Q leads it by 90 + e(k) degrees with gain r(k)
// The gain follows the trim bits one by one, since the bank's bits are not binary in gain.
`include "constants.vams"
`include "disciplines.vams"

module vilvec_polyphase(inp, inn, ip, in, qp, qn, ptrim0, ptrim1, ptrim2, ptrim3, vdd_dig, vss);
    inout inp, inn, ip, in, qp, qn, ptrim0, ptrim1, ptrim2, ptrim3, vdd_dig, vss;
    electrical inp, inn, ip, in, qp, qn, ptrim0, ptrim1, ptrim2, ptrim3, vdd_dig, vss;
    electrical dq;

    parameter real freq = 24.125e9 from (0:inf);
    parameter real rp = 0.1 from [0:1);
    parameter real r0 = 1 from (0:inf);
    parameter real rbit0 = 0;
    parameter real rbit1 = 0;
    parameter real rbit2 = 0;
    parameter real rbit3 = 0;
    parameter real r2 = 0;
    parameter real e0 = 0;
    parameter real e1 = 0;
    parameter real e2 = 0;
    parameter real vsharp = 0.01 from (0:inf);
    parameter real rin = 1e9 from (0:inf);
    parameter real rout = 1 from (0:inf);

    real x, x90, half, b0, b1, b2, b3, k, r, e, q;

    analog begin
        x = V(inp, inn);
        // The quadrature signal passes a pole at freq / rp and is corrected to lead x by exactly
        // 90 deg at freq. A bare ddt in every block would turn a source's corner into an impulse
        // a few blocks on, and the transient would stop.
        I(dq) <+ V(dq) + rp * ddt(V(dq)) / (2 * `M_PI * freq) - ddt(x) / (2 * `M_PI * freq);
        x90 = (1 + rp * rp) * V(dq) - rp * x;

        // trim code from the pins, each a bit at half the digital supply
        half = V(vdd_dig, vss) / 2;
        b0 = 0.5 * (1 + tanh((V(ptrim0, vss) - half) / vsharp));
        b1 = 0.5 * (1 + tanh((V(ptrim1, vss) - half) / vsharp));
        b2 = 0.5 * (1 + tanh((V(ptrim2, vss) - half) / vsharp));
        b3 = 0.5 * (1 + tanh((V(ptrim3, vss) - half) / vsharp));
        k = b0 + 2 * b1 + 4 * b2 + 8 * b3;

        r = r0 + rbit0 * (b0 - 0.5) + rbit1 * (b1 - 0.5) + rbit2 * (b2 - 0.5) + rbit3 * (b3 - 0.5)
          + r2 * (k - 7.5) * (k - 7.5);
        e = (e0 + e1 * (k - 7.5) + e2 * (k - 7.5) * (k - 7.5)) * `M_PI / 180;
        q = r * (cos(e) * x90 - sin(e) * x);

        I(inp, inn) <+ V(inp, inn) / rin;
        I(inp, vss) <+ 1e-9 * V(inp, vss);
        I(inn, vss) <+ 1e-9 * V(inn, vss);

        I(ip, vss) <+ (V(ip, vss) - x / 2) / rout;
        I(in, vss) <+ (V(in, vss) + x / 2) / rout;
        I(qp, vss) <+ (V(qp, vss) - q / 2) / rout;
        I(qn, vss) <+ (V(qn, vss) + q / 2) / rout;
    end
endmodule

// vilvec VGA: signed, compressed DAC gain whose phase moves with the code, plus the null leak
`include "constants.vams"
`include "disciplines.vams"

module vilvec_vga(inp, inn, outp, outn, sign, mag0, mag1, mag2, mag3, mag4, mag5, mag6,
                  gtrim0, gtrim1, gtrim2, vdd_dig, vss);
    inout inp, inn, outp, outn, sign, mag0, mag1, mag2, mag3, mag4, mag5, mag6, gtrim0, gtrim1, gtrim2, vdd_dig, vss;
    electrical inp, inn, outp, outn, sign, mag0, mag1, mag2, mag3, mag4, mag5, mag6, gtrim0, gtrim1, gtrim2, vdd_dig, vss;
    electrical dq;

    parameter real freq = 24.125e9 from (0:inf);
    parameter real rp = 0.1 from [0:1);
    parameter real g = 1e-4;
    parameter real k = 0.8;
    parameter real w0 = 1;
    parameter real w1 = 2;
    parameter real w2 = 4;
    parameter real w3 = 8;
    parameter real w4 = 16;
    parameter real w5 = 32;
    parameter real w6 = 64;
    parameter real f0 = 0;
    parameter real f1 = 0;
    parameter real f2 = 0;
    parameter real gbit0 = 0;
    parameter real gbit1 = 0;
    parameter real gbit2 = 0;
    parameter real pbit0 = 0;
    parameter real pbit1 = 0;
    parameter real pbit2 = 0;
    parameter integer greset = 4 from [0:7];
    parameter real leak_a = 0;
    parameter real leak_b = 0;
    parameter real vsharp = 0.01 from (0:inf);
    parameter real rin = 1e9 from (0:inf);

    real x, x90, half, s, c, d0, d1, d2, trim_db, trim_deg, trim, gain, f, i_out;

    analog begin
        x = V(inp, inn);
        // The quadrature signal passes a pole at freq / rp and is corrected to lead x by exactly
        // 90 deg at freq. A bare ddt in every block would turn a source's corner into an impulse
        // a few blocks on, and the transient would stop.
        I(dq) <+ V(dq) + rp * ddt(V(dq)) / (2 * `M_PI * freq) - ddt(x) / (2 * `M_PI * freq);
        x90 = (1 + rp * rp) * V(dq) - rp * x;

        // pins as bits at half the digital supply
        half = V(vdd_dig, vss) / 2;
        s = -tanh((V(sign, vss) - half) / vsharp);
        c = 0.5 * (w0 * (1 + tanh((V(mag0, vss) - half) / vsharp))
                 + w1 * (1 + tanh((V(mag1, vss) - half) / vsharp))
                 + w2 * (1 + tanh((V(mag2, vss) - half) / vsharp))
                 + w3 * (1 + tanh((V(mag3, vss) - half) / vsharp))
                 + w4 * (1 + tanh((V(mag4, vss) - half) / vsharp))
                 + w5 * (1 + tanh((V(mag5, vss) - half) / vsharp))
                 + w6 * (1 + tanh((V(mag6, vss) - half) / vsharp)));

        // gain trim bit by bit, in dB and degrees about the reset code
        d0 = 0.5 * (1 + tanh((V(gtrim0, vss) - half) / vsharp)) - (greset % 2);
        d1 = 0.5 * (1 + tanh((V(gtrim1, vss) - half) / vsharp)) - ((greset / 2) % 2);
        d2 = 0.5 * (1 + tanh((V(gtrim2, vss) - half) / vsharp)) - ((greset / 4) % 2);
        trim_db = gbit0 * d0 + gbit1 * d1 + gbit2 * d2;
        trim_deg = pbit0 * d0 + pbit1 * d1 + pbit2 * d2;
        trim = pow(10, trim_db / 20);

        gain = s * g * trim * c / (1 + k * c / 127);
        f = (f0 + f1 * c / 127 + f2 * (c / 127) * (c / 127) + trim_deg) * `M_PI / 180;
        i_out = gain * (cos(f) * x + sin(f) * x90) + g * (leak_a * x + leak_b * x90);

        I(inp, inn) <+ V(inp, inn) / rin;
        I(inp, vss) <+ 1e-9 * V(inp, vss);
        I(inn, vss) <+ 1e-9 * V(inn, vss);

        // output current into the summing load
        I(outp, vss) <+ -i_out / 2;
        I(outn, vss) <+ i_out / 2;
    end
endmodule

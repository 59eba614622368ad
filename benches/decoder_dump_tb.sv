// Dumps the decoder's words for every phase and magnitude code, for the analog benches.
`timescale 1ns / 1ps

module decoder_dump_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [5:0] phase = '0;
    logic [3:0] mag = '0;
    logic       mute = 1'b0;
    logic [3:0] ptrim_in = 4'd8;
    logic [2:0] gtrim_in = 3'd4;
    logic       i_sign, q_sign;
    logic [6:0] i_mag, q_mag;
    logic [3:0] ptrim;
    logic [2:0] gtrim;

    vilvec_decoder dut (.*);

    always #2.5 clk = !clk;

    initial begin
        #0.5 rst_n = 1'b0;
        #2 rst_n = 1'b1;
        for (int m = 0; m < 16; m++)
            for (int p = 0; p < 64; p++) begin
                @(negedge clk);
                phase = p; mag = m; load = 1'b1;
                @(negedge clk);
                load = 1'b0;
                $display("word %0d %0d %0d %0d %0d %0d", p, m, i_sign, i_mag, q_sign, q_mag);
            end
        $finish;
    end

endmodule

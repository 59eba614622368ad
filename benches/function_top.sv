// Drives the decoder through the function bench's sequence: after reset, the 32
// five-bit phase states at full scale, one state a clock, with the trim codes
// found by production trim.
`timescale 1ps / 1ps

module function_top #(
    parameter int PTRIM = 8,
    parameter int GTRIM = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    output logic       i_sign,
    output logic [6:0] i_mag,
    output logic       q_sign,
    output logic [6:0] q_mag,
    output logic [3:0] ptrim,
    output logic [2:0] gtrim
);

    logic       load = 1'b0;
    logic [5:0] phase = '0;
    logic [3:0] mag = 4'd15;
    logic       mute = 1'b0;
    logic [3:0] ptrim_in = PTRIM[3:0];
    logic [2:0] gtrim_in = GTRIM[2:0];
    integer     state = 0;

    vilvec_decoder decoder (.*);

    // next state on the falling edge, taken on the rising one
    always @(negedge clk) if (rst_n) begin
        load  <= state < 32;
        phase <= 6'(2 * state);
        state <= state + 1;
    end

endmodule

// State decoder of the vector modulator. A phase code p and a magnitude code m
// become two sign-magnitude DAC words, one for the I VGA and one for the Q VGA,
// with I = a cos(2 pi p / 64) and Q = a sin(2 pi p / 64). The state and the
// trim codes are taken on the rising clock edge while load is high, and every
// output comes straight from a register, so a new state reaches all pins on one edge.
`timescale 1ns / 1ps

module vilvec_decoder (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       load,
    input  logic [5:0] phase,
    input  logic [3:0] mag,
    input  logic       mute,
    input  logic [3:0] ptrim_in,
    input  logic [2:0] gtrim_in,
    output logic       i_sign,
    output logic [6:0] i_mag,
    output logic       q_sign,
    output logic [6:0] q_mag,
    output logic [3:0] ptrim,
    output logic [2:0] gtrim
);

    localparam logic [3:0] PTRIM_RESET = 4'd8;
    localparam logic [2:0] GTRIM_RESET = 3'd4;

    // fold the phase onto the first quadrant
    logic [5:0] q_phase;
    logic [4:0] i_angle, q_angle;
    logic       i_negative, q_negative;

    assign q_phase = phase - 6'd16;

    function automatic logic [4:0] fold(input logic [5:0] p);
        logic [4:0] half;
        half = p[4:0];
        return (half > 5'd16) ? 5'd0 - half : half;
    endfunction

    assign i_angle = fold(phase);
    assign q_angle = fold(q_phase);

    // cos is negative for 16 < p < 48
    assign i_negative = (phase > 6'd16) && (phase < 6'd48);
    assign q_negative = (q_phase > 6'd16) && (q_phase < 6'd48);

    // magnitude words
    logic [6:0] i_word, q_word;

    vilvec_mag_rom i_rom (.mag(mag), .angle(i_angle), .word(i_word));
    vilvec_mag_rom q_rom (.mag(mag), .angle(q_angle), .word(q_word));

    // output registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            i_sign <= 1'b0;
            i_mag  <= 7'd0;
            q_sign <= 1'b0;
            q_mag  <= 7'd0;
            ptrim  <= PTRIM_RESET;
            gtrim  <= GTRIM_RESET;
        end else if (load) begin
            i_mag  <= mute ? 7'd0 : i_word;
            q_mag  <= mute ? 7'd0 : q_word;
            i_sign <= !mute && i_negative && (i_word != 7'd0);
            q_sign <= !mute && q_negative && (q_word != 7'd0);
            ptrim  <= ptrim_in;
            gtrim  <= gtrim_in;
        end
    end

endmodule

// Self-checking testbench of the state decoder against vectors from the reference model.
`timescale 1ns / 1ps

module decoder_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       load = 1'b0;
    logic [5:0] phase = '0;
    logic [3:0] mag = '0;
    logic       mute = 1'b0;
    logic [3:0] ptrim_in = '0;
    logic [2:0] gtrim_in = '0;
    logic       i_sign, q_sign;
    logic [6:0] i_mag, q_mag;
    logic [3:0] ptrim;
    logic [2:0] gtrim;

    vilvec_decoder dut (.*);

    always #2.5 clk = !clk;

    integer failures = 0;
    integer unknown = 0;
    integer vectors = 0;
    integer file, fields;
    integer v_phase, v_mag, v_mute, v_ptrim, v_gtrim, e_isign, e_imag, e_qsign, e_qmag;
    logic [22:0] outputs;
    logic [22:0] held;

    assign outputs = {i_sign, i_mag, q_sign, q_mag, ptrim, gtrim};

    task automatic count_unknown(input string when);
        for (int bit_index = 0; bit_index < 23; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("unknown output bit %0d %s", bit_index, when);
            end
    endtask

    initial begin
        string path;
        if (!$value$plusargs("vectors=%s", path)) begin
            $display("decoder_tb: no +vectors= file given");
            $fatal(1);
        end

        // registers power up unknown, then reset is asserted
        #0.5 rst_n = 1'b0;
        #0.5;
        count_unknown("in reset");
        if (outputs !== {1'b0, 7'd0, 1'b0, 7'd0, 4'd8, 3'd4}) begin
            failures++;
            $display("reset state wrong: %b", outputs);
        end
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        count_unknown("after reset");

        // load held low keeps the state
        phase = 6'd5; mag = 4'd15; ptrim_in = 4'd3; gtrim_in = 3'd1;
        held = outputs;
        @(negedge clk);
        if (outputs !== held) begin
            failures++;
            $display("outputs moved with load low");
        end

        // every vector
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("decoder_tb: cannot open %s", path);
            $fatal(1);
        end
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d %d\n", v_phase, v_mag, v_mute, v_ptrim, v_gtrim,
                             e_isign, e_imag, e_qsign, e_qmag);
            if (fields != 9) begin
                $display("decoder_tb: unreadable vector line after %0d vectors", vectors);
                $fatal(1);
            end
            phase = v_phase; mag = v_mag; mute = v_mute; ptrim_in = v_ptrim; gtrim_in = v_gtrim;
            load = 1'b1;
            @(negedge clk);
            load = 1'b0;
            vectors++;
            if (outputs !== {e_isign[0], e_imag[6:0], e_qsign[0], e_qmag[6:0], v_ptrim[3:0], v_gtrim[2:0]}) begin
                failures++;
                if (failures <= 10)
                    $display("mismatch p=%0d m=%0d mute=%0d: got %b %0d %b %0d, expected %0d %0d %0d %0d",
                             v_phase, v_mag, v_mute, i_sign, i_mag, q_sign, q_mag, e_isign, e_imag, e_qsign, e_qmag);
            end
        end
        $fclose(file);

        // asynchronous reset in mid-run
        #1 rst_n = 1'b0;
        #1;
        count_unknown("after a second reset");
        if (outputs !== {1'b0, 7'd0, 1'b0, 7'd0, 4'd8, 3'd4}) begin
            failures++;
            $display("second reset state wrong: %b", outputs);
        end

        $display("vectors = %0d", vectors);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module reset_test;

    logic       clk = 1'bx;
    logic       rst_n = 1'bx;
    logic       pd = 1'bx;
    logic       start = 1'bx;
    logic       cmp = 1'bx;
    logic [7:0] code;
    logic       valid, ready, latch_clk;
    logic       bias_en, bias_en_n, preset, preset_n, plate_az, plate_az_n;
    logic       plate_sig, plate_sig_n, hold_pre, hold_pre_n, hold_ref_az, hold_ref_az_n;
    logic       loop_closed, loop_closed_n;

    sequencer dut (.*);

    int seed = 17;
    int unknown = 0;

    task automatic count_unknown(input string phase, input string name, input logic [7:0] value,
                                 input int width);
        for (int i = 0; i < width; i++)
            if (value[i] === 1'bx || value[i] === 1'bz) begin
                unknown++;
                $display("unknown %s: %s bit %0d", phase, name, i);
                break;
            end
    endtask

    task automatic sample(input string phase);
        #1;
        count_unknown(phase, "code", code, 8);
        count_unknown(phase, "valid", valid, 1);
        count_unknown(phase, "ready", ready, 1);
        count_unknown(phase, "latch_clk", latch_clk, 1);
        count_unknown(phase, "bias_en", bias_en, 1);
        count_unknown(phase, "bias_en_n", bias_en_n, 1);
        count_unknown(phase, "preset", preset, 1);
        count_unknown(phase, "preset_n", preset_n, 1);
        count_unknown(phase, "plate_az", plate_az, 1);
        count_unknown(phase, "plate_az_n", plate_az_n, 1);
        count_unknown(phase, "plate_sig", plate_sig, 1);
        count_unknown(phase, "plate_sig_n", plate_sig_n, 1);
        count_unknown(phase, "hold_pre", hold_pre, 1);
        count_unknown(phase, "hold_pre_n", hold_pre_n, 1);
        count_unknown(phase, "hold_ref_az", hold_ref_az, 1);
        count_unknown(phase, "hold_ref_az_n", hold_ref_az_n, 1);
        count_unknown(phase, "loop_closed", loop_closed, 1);
        count_unknown(phase, "loop_closed_n", loop_closed_n, 1);
    endtask

    initial begin
        // RESET WITH EVERY INPUT UNKNOWN
        #7;
        rst_n = 1'b0;
        sample("in reset, clock unknown");

        // FIRST CLOCK LEVELS UNDER RESET
        // The clock goes high before it is ever low, so nothing but the reset can have set the
        // latch clock gate.
        #4  clk = 1'b1;
        sample("in reset, clock high");
        #10 clk = 1'b0;
        sample("in reset, clock low");

        // RANDOM INPUTS UNDER RESET
        repeat (40) begin
            #4;
            clk   = $urandom(seed) % 2;
            seed  = seed + 1;
            pd    = $urandom(seed) % 2;
            seed  = seed + 1;
            start = $urandom(seed) % 2;
            seed  = seed + 1;
            cmp   = $urandom(seed) % 2;
            seed  = seed + 1;
            sample(clk ? "in reset, clock high" : "in reset, clock low");
        end

        // RELEASE ON A FALLING CLOCK EDGE
        pd    = 1'b0;
        start = 1'b0;
        cmp   = 1'b0;
        clk   = 1'b1;
        #10;
        clk   = 1'b0;
        #5;
        rst_n = 1'b1;
        sample("at release, clock low");
        repeat (4) begin
            #4  clk = 1'b1;
            sample("after release, clock high");
            #9  clk = 1'b0;
            sample("after release, clock low");
            #4;
        end

        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

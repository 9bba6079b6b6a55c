// Sequencer reset test
`timescale 1ns/1ps

module tb_reset;

    localparam real PERIOD_NS = 1000.0;

    // rst_n starts unknown, so that asserting it is a negedge in Icarus
    logic       clk       = 1'b0;
    logic       clock_on  = 1'b0;
    logic       rst_n;
    logic       gain_low  = 1'b0;
    logic [7:0] n_int     = 8'd20;
    logic [7:0] n_settle  = 8'd40;
    logic       rst, gain, sr, ss, valid;
    logic       az, tr, cap, int_;

    sequencer dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .gain_low (gain_low),
        .n_int    (n_int),
        .n_settle (n_settle),
        .rst      (rst),
        .gain     (gain),
        .sr       (sr),
        .ss       (ss),
        .valid    (valid),
        .az       (az),
        .tr       (tr),
        .cap      (cap),
        .int_     (int_)
    );

    always #(PERIOD_NS / 2) if (clock_on) clk = ~clk;

    string names [9] = '{"rst", "gain", "sr", "ss", "valid", "az", "tr", "cap", "int"};
    bit    unknown [9];
    int    unknown_outputs = 0;

    // Count each output once, the first time it is X or Z. Icarus 13 gives $isunknown of a bit select
    // with a computed index as true inside an automatic task, so the XOR reduction is tested instead.
    task automatic check_known(input string when);
        logic [8:0] levels;

        levels = {rst, gain, sr, ss, valid, az, tr, cap, int_};
        for (int k = 0; k < 9; k++)
            if ((^levels[8 - k]) === 1'bx && !unknown[k]) begin
                unknown[k] = 1;
                unknown_outputs++;
                $display("UNKNOWN at %0.1f us, %s: %s is %b", $realtime / 1000.0, when, names[k], levels[8 - k]);
            end
    endtask

    // Check both halves of every cycle for a number of cycles
    task automatic check_cycles(input string when, input int cycles);
        repeat (cycles) begin
            @(posedge clk);
            #1 check_known(when);
            @(negedge clk);
            #1 check_known(when);
        end
    endtask

    initial begin
        // Assert reset with the clock stopped, so only the asynchronous path acts
        #100;
        rst_n = 1'b0;
        #1 check_known("rst_n asserted, clock stopped");

        #400;
        check_known("rst_n held, clock stopped");
        clock_on = 1'b1;
        check_cycles("rst_n held, clock running", 3);

        // Release between edges and run three typical frames
        #250;
        rst_n = 1'b1;
        check_cycles("frames after reset", 3 * 72);

        // Assert reset again in mid-frame, from 1 to 0
        #300;
        rst_n = 1'b0;
        #1 check_known("rst_n asserted in mid-frame");
        check_cycles("rst_n held in mid-frame", 2);
        #250;
        rst_n = 1'b1;
        check_cycles("frames after the second reset", 2 * 72);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

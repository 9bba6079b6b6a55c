// Sequencer testbench around the channel model
`timescale 1ns/1ps

module tb_sequencer;

    localparam real PERIOD_NS   = 1000.0;
    localparam real CFB         = 1.915e-15;
    localparam int  SYNC_CYCLES = 2;

    // Outputs in reset, {rst, gain, sr, ss, valid, az, tr, cap, int}
    localparam logic [8:0] RESET_LEVELS = 9'b11110_1010;

    // Shortest dead time between the offset-storing stage's switches
    localparam real DEAD_TIME_NS = 50.0;

    // Simulated time after which the bench gives up, about ten times its length
    localparam real TIME_LIMIT_NS = 30e6;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       gain_low = 1'b0;
    logic [7:0] n_int    = 8'd20;
    logic [7:0] n_settle = 8'd40;
    logic       rst, gain, sr, ss, valid;
    logic       az, tr, cap, int_;
    real        iph      = 0.0;
    real        outr, outs;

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

    channel_model channel (
        .rst  (rst),
        .gain (gain),
        .sr   (sr),
        .ss   (ss),
        .iph  (iph),
        .outr (outr),
        .outs (outs)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    int    failures = 0;
    string frame_label = "power-up";

    // Cycles that the reset run of the next frame gains from a release of rst_n, and the extra
    // cycle that a release inside the synchroniser's window may add (+release_slip)
    int    release_cycles = 0;
    int    release_slip   = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f us, %s: %s", $realtime / 1000.0, frame_label, message);
    endtask

    // Icarus 13 gives $isunknown of a concatenation as true inside an automatic task, so test
    // the XOR reduction instead, which is X for any X or Z bit
    function automatic bit unknown(input logic [8:0] levels);
        return (^levels) === 1'bx;
    endfunction

    // Sample the outputs a quarter cycle after each falling edge, away from both clock edges,
    // because az, tr, cap and int move on falling edges too
    logic [8:0] seen;
    bit         have_sample = 0;

    task automatic next_sample();
        @(negedge clk);
        #(PERIOD_NS / 4);
        seen        = {rst, gain, sr, ss, valid, az, tr, cap, int_};
        have_sample = 1;
    endtask

    // Check that no two switches open on one clock edge
    logic [3:0] last_switches = 4'b1111;
    logic [3:0] opened;

    always @(negedge clk) begin
        opened = last_switches & ~{rst, gain, sr, ss};
        if (rst_n === 1'b1 && $countones(opened) > 1)
            fail($sformatf("switches %b opened on one clock edge ({rst, gain, sr, ss})", opened));
        last_switches = {rst, gain, sr, ss};
    end

    // Check that tr and int are never closed while az is. An asynchronous reset closes az and
    // opens tr at once, so the checks below stand aside while rst_n is low.
    always @(az or tr or int_)
        if (rst_n === 1'b1) begin
            if (az === 1'b1 && tr === 1'b1)
                fail("tr is closed while az is closed");
            if (az === 1'b1 && int_ === 1'b1)
                fail("int is closed while az is closed");
        end

    // Time every edge
    real az_opened  = 0.0;
    real az_closed  = 0.0;
    real tr_opened  = 0.0;
    real tr_closed  = 0.0;
    real int_opened = 0.0;
    real int_closed = 0.0;
    real cap_opened = 0.0;

    always @(negedge az) az_opened = $realtime;
    always @(posedge az) az_closed = $realtime;
    always @(negedge tr) tr_opened = $realtime;
    always @(posedge tr) tr_closed = $realtime;
    always @(negedge int_) int_opened = $realtime;
    always @(posedge int_) int_closed = $realtime;
    always @(negedge cap) cap_opened = $realtime;

    // Check each dead time against its minimum and the half clock of the phase table
    int  dead_times       = 0;
    real shortest_closing = 1e9;
    real shortest_opening = 1e9;

    task automatic check_dead_time(input string what, input string since, input real gap, inout real shortest);
        dead_times++;
        if (gap < shortest)
            shortest = gap;
        if (gap < DEAD_TIME_NS)
            fail($sformatf("%s %0.1f ns after %s, under %0.0f ns", what, gap, since, DEAD_TIME_NS));
        else if (gap < PERIOD_NS / 2 - 1.0 || gap > PERIOD_NS / 2 + 1.0)
            fail($sformatf("%s %0.1f ns after %s, not half a clock", what, gap, since));
    endtask

    // Check the edges of the last half clock 1 ns after each clock edge, when every edge of that
    // instant has landed
    real checked = 0.0;

    always @(clk) begin
        #1;
        if (rst_n === 1'b1) begin
            if (tr_closed > checked && az === 1'b0)
                check_dead_time("tr closed", "az opened", tr_closed - az_opened, shortest_closing);
            if (int_closed > checked && az === 1'b0)
                check_dead_time("int closed", "az opened", int_closed - az_opened, shortest_closing);
            if (cap_opened > checked && az !== 1'b0)
                fail("cap opened while az is closed");
            else if (cap_opened > checked)
                check_dead_time("cap opened", "az opened", cap_opened - az_opened, shortest_closing);
            if (az_closed > checked && tr === 1'b0 && int_ === 1'b0) begin
                check_dead_time("az closed", "tr opened", az_closed - tr_opened, shortest_opening);
                check_dead_time("az closed", "int opened", az_closed - int_opened, shortest_opening);
            end
        end
        checked = $realtime;
    end

    // Take the CDS output 2 us into each read
    real cds      = 0.0;
    int  cds_reads = 0;

    always @(posedge valid) begin
        #2000;
        cds = outs - outr;
        cds_reads++;
    end

    // Settings of the frame being checked, and of the one after it
    bit cur_gain_low,  next_gain_low;
    int cur_n_int,     next_n_int;
    int cur_n_settle,  next_n_settle;

    task automatic plan(input bit low, input int integrate, input int settle);
        next_gain_low = low;
        next_n_int    = integrate;
        next_n_settle = settle;
    endtask

    task automatic apply_plan();
        gain_low     = next_gain_low;
        n_int        = next_n_int[7:0];
        n_settle     = next_n_settle[7:0];
        cur_gain_low = next_gain_low;
        cur_n_int    = next_n_int;
        cur_n_settle = next_n_settle;
    endtask

    // Expected runs of one frame, {rst, gain, sr, ss, valid, az, tr, cap, int}, as sampled after
    // the falling edges
    string      run_name   [5];
    logic [8:0] run_levels [5];
    int         run_cycles [5];
    int         runs;

    task automatic add_run(input string name, input logic [8:0] levels, input int cycles);
        if (cycles == 0)
            return;

        // Gain release and a low-gain settle drive the same levels, so they show as one run
        if (runs > 0 && run_levels[runs - 1] === levels) begin
            run_name[runs - 1]   = {run_name[runs - 1], " and ", name};
            run_cycles[runs - 1] += cycles;
            return;
        end

        run_name[runs]   = name;
        run_levels[runs] = levels;
        run_cycles[runs] = cycles;
        runs++;
    endtask

    // A zero count runs as one
    function automatic int effective(input int count);
        return (count == 0) ? 1 : count;
    endfunction

    function automatic int frame_cycles();
        return release_cycles + 4 + 5 + effective(cur_n_settle) + effective(cur_n_int) + 3;
    endfunction

    // Check one frame against the phase table, run by run. After a release of rst_n the reset run
    // also holds the synchroniser's latency and the idle cycle.
    task automatic check_frame();
        logic g;
        int   count;
        int   slip;

        g    = cur_gain_low;
        runs = 0;
        add_run("reset",        RESET_LEVELS,                 release_cycles + 4);
        add_run("gain release", 9'b01110_1010,                5);
        add_run("settle",       {1'b0, g, 3'b110, 4'b1010},   effective(cur_n_settle));
        add_run("integrate",    {1'b0, g, 3'b010, 4'b0101},   effective(cur_n_int));
        add_run("read",         {1'b0, g, 3'b001, 4'b0101},   3);
        slip = (release_cycles > 0) ? release_slip : 0;
        release_cycles = 0;

        for (int k = 0; k < runs; k++) begin
            if (!have_sample)
                next_sample();
            if (seen !== run_levels[k]) begin
                fail($sformatf("%s expected with levels %b, outputs are %b", run_name[k], run_levels[k], seen));
                continue;
            end

            count = 0;
            while (seen === run_levels[k] && count <= run_cycles[k] + 2 + slip) begin
                count++;
                next_sample();
            end
            if (k == 0 && count > run_cycles[k] && count <= run_cycles[k] + slip)
                $display("  %s lasted %0d cycles, %0d more than without a split release",
                         run_name[k], count, count - run_cycles[k]);
            else if (count != run_cycles[k])
                fail($sformatf("%s lasted %0d cycles, not %0d (then outputs %b)",
                               run_name[k], count, run_cycles[k], seen));
        end
    endtask

    // Check the frame that starts now with the settings it took, and drive the planned ones in the
    // given cycle of it (0 is the first, -1 the last), so they belong to the frame after it
    task automatic frame(input string label, input real light, input int change_cycle);
        int change;
        int reads;

        frame_label = $sformatf("frame '%s' (gain_low %0d, n_int %0d, n_settle %0d)",
                                label, cur_gain_low, cur_n_int, cur_n_settle);
        iph   = light;
        reads = cds_reads;

        change = change_cycle;
        if (change < 0)
            change = frame_cycles() + change;

        fork
            check_frame();
            begin
                // the first sample of this frame may already be taken
                repeat (change + (have_sample ? 0 : 1)) @(negedge clk);
                #100;
                gain_low = next_gain_low;
                n_int    = next_n_int[7:0];
                n_settle = next_n_settle[7:0];
            end
        join

        // let the read's CDS sample land before the next frame
        if (cds_reads != reads + 1)
            fail($sformatf("%0d CDS samples taken in the frame, not 1", cds_reads - reads));
        cur_gain_low = next_gain_low;
        cur_n_int    = next_n_int;
        cur_n_settle = next_n_settle;
    endtask

    // Release rst_n 250 ns before a rising edge. With SPLIT_RELEASE the bench holds part of the
    // routed reset tree low until just after that edge, as a release inside its skew would.
    task automatic release_reset();
`ifdef SPLIT_RELEASE
        hold_split_release();
`endif
        rst_n          = 1'b1;
        have_sample    = 0;
        release_cycles = SYNC_CYCLES;
        @(posedge clk);
`ifdef SPLIT_RELEASE
        #1 free_split_release();
`endif
    endtask

    // Assert rst_n a given time into the next frame, check the reset levels, then release it
    function automatic logic [8:0] outputs();
        return {rst, gain, sr, ss, valid, az, tr, cap, int_};
    endfunction

    task automatic reset_in_frame(input string label, input int cycles_in, input real offset_ns);
        frame_label = $sformatf("rst_n asserted %0d cycles and %0.0f ns into a frame, %s",
                                cycles_in, offset_ns, label);
        repeat (cycles_in + (have_sample ? 0 : 1)) @(negedge clk);
        #(offset_ns);
        rst_n = 1'b0;

        #1;
        if (unknown(outputs()))
            fail($sformatf("an output is unknown right after rst_n fell (%b)", outputs()));
        else if (outputs() !== RESET_LEVELS)
            fail($sformatf("outputs are %b right after rst_n fell, not %b", outputs(), RESET_LEVELS));

        // hold reset over clock edges and take the planned settings meanwhile
        for (int k = 0; k < 3; k++) begin
            next_sample();
            if (seen !== RESET_LEVELS)
                fail($sformatf("outputs are %b in reset, not %b", seen, RESET_LEVELS));
        end
        apply_plan();

        // release now, since the last sample is taken 250 ns before a rising edge
        release_reset();
    endtask

    // Compare a measured figure with its expected value
    task automatic expect_near(input string what, input real value, input real expected, input real tolerance);
        real error;

        error = (value - expected) / expected;
        if (error > tolerance || error < -tolerance)
            fail($sformatf("%s is %0.4g against %0.4g expected (%0.1f%% off, %0.0f%% allowed)",
                           what, value, expected, 100.0 * error, 100.0 * tolerance));
        else
            $display("  %s %0.4g, expected %0.4g", what, value, expected);
    endtask

    real hg_dark, hg_10, hg_20, hg_20_short, lg_dark, lg_20;

`ifdef SPLIT_RELEASE
    `include "split_release.svh"
`endif

    initial begin
        if ($test$plusargs("release_slip"))
            release_slip = 1;
    end

    initial begin
        #(TIME_LIMIT_NS);
        fail("time-out, the bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

    // Each plan() gives the settings that the following frame() drives in, so they belong to the
    // frame after the one that frame() checks
    initial begin
        // Start with rst_n high so that asserting it is a negedge
        plan(1'b0, 20, 40);
        apply_plan();
        #100;
        rst_n = 1'b0;
        repeat (2) @(negedge clk);
        #250;
        release_reset();

        // Typical settings, high then low gain
        $display("typical frames");
        plan(1'b0, 20, 40);
        frame("first after reset", 20e-12, -1);
        plan(1'b1, 20, 4);
        frame("high gain", 20e-12, 12);
        plan(1'b0, 20, 40);
        frame("low gain", 20e-12, 5);

        // Integration count at its ends
        $display("n_int sweep");
        plan(1'b0, 0, 40);
        frame("typical", 0.0, -1);
        plan(1'b0, 1, 40);
        frame("n_int 0", 0.0, -1);
        plan(1'b0, 255, 40);
        frame("n_int 1", 0.0, -1);
        plan(1'b1, 0, 4);
        frame("n_int 255", 0.0, 100);
        plan(1'b1, 255, 4);
        frame("n_int 0, low gain", 0.0, -1);
        plan(1'b0, 20, 0);
        frame("n_int 255, low gain", 0.0, -1);

        // Settle count at its ends
        $display("n_settle sweep");
        plan(1'b0, 20, 1);
        frame("n_settle 0", 0.0, -1);
        plan(1'b0, 20, 255);
        frame("n_settle 1", 0.0, -1);
        plan(1'b1, 20, 0);
        frame("n_settle 255", 0.0, 200);
        plan(1'b1, 20, 255);
        frame("n_settle 0, low gain", 0.0, -1);
        plan(1'b0, 0, 0);
        frame("n_settle 255, low gain", 0.0, -1);
        plan(1'b0, 1, 1);
        frame("both 0", 0.0, -1);
        plan(1'b0, 255, 255);
        frame("both 1", 0.0, -1);
        plan(1'b0, 20, 40);
        frame("both 255", 0.0, -1);

        // Settings changed right after a frame start must wait for the next frame
        $display("settings changes");
        plan(1'b1, 7, 2);
        frame("change in the first cycle", 0.0, 0);
        plan(1'b0, 20, 40);
        frame("after a change in the first cycle", 0.0, 2);

        // rst_n in mid-frame, then a whole frame
        $display("rst_n in mid-frame");
        plan(1'b0, 20, 40);
        reset_in_frame("in integrate", 4 + 5 + 40 + 10, 300.0);
        plan(1'b1, 20, 4);
        frame("after reset in integrate", 20e-12, -1);
        plan(1'b1, 20, 4);
        reset_in_frame("in read, low gain", 4 + 5 + 4 + 20 + 1, 700.0);
        plan(1'b0, 5, 40);
        frame("after reset in read", 0.0, -1);
        plan(1'b0, 20, 40);
        reset_in_frame("in reset, with a new n_int", 2, 100.0);
        plan(1'b0, 20, 40);
        frame("after reset in reset", 0.0, -1);
        plan(1'b0, 20, 40);
        reset_in_frame("in gain release", 4 + 1, 400.0);
        plan(1'b0, 20, 40);
        reset_in_frame("in the synchroniser's latency", 0, 300.0);
        plan(1'b0, 20, 40);
        reset_in_frame("in the idle cycle", 1, 300.0);
        plan(1'b0, 20, 40);
        frame("after reset in the idle cycle", 0.0, -1);
        plan(1'b1, 20, 4);
        reset_in_frame("in settle", 4 + 5 + 12, 600.0);
        plan(1'b0, 20, 40);
        frame("after reset in settle, low gain", 0.0, -1);

        // CDS output of the model at the typical settings
        $display("channel model");
        plan(1'b0, 20, 40);
        frame("dark, high gain", 0.0, -1);
        hg_dark = cds;
        plan(1'b0, 20, 40);
        frame("10 pA, high gain", 10e-12, -1);
        hg_10 = cds;
        plan(1'b0, 10, 40);
        frame("20 pA, high gain", 20e-12, -1);
        hg_20 = cds;
        plan(1'b1, 20, 4);
        frame("20 pA, high gain, n_int 10", 20e-12, -1);
        hg_20_short = cds;
        plan(1'b1, 20, 4);
        frame("dark, low gain", 0.0, -1);
        lg_dark = cds;
        plan(1'b0, 20, 40);
        frame("20 pA, low gain", 20e-12, -1);
        lg_20 = cds;

        frame_label = "channel model";
        $display("  CDS outputs (mV) high gain dark %0.2f, 10 pA %0.2f, 20 pA %0.2f, 20 pA n_int 10 %0.2f; low gain dark %0.2f, 20 pA %0.2f",
                 1e3 * hg_dark, 1e3 * hg_10, 1e3 * hg_20, 1e3 * hg_20_short, 1e3 * lg_dark, 1e3 * lg_20);
        if (hg_20 <= 0.0)
            fail($sformatf("CDS output at 20 pA, high gain is %0.4g V, not positive", hg_20));
        expect_near("CDS output (V) at 20 pA, high gain", hg_20, 20e-12 * 20e-6 / CFB, 0.3);
        expect_near("CDS output ratio of 20 pA to 10 pA", (hg_20 - hg_dark) / (hg_10 - hg_dark), 2.0, 0.1);
        expect_near("CDS output ratio of n_int 20 to 10", (hg_20 - hg_dark) / (hg_20_short - hg_dark), 2.0, 0.1);

        // Compare the gains with the model's own feedback capacitances, which come from the extracted
        // T-network and lie some 14% apart in ratio from the drawn 1.915 fF and 20 fF
        expect_near("CDS output ratio of low to high gain", (lg_20 - lg_dark) / (hg_20 - hg_dark),
                    channel.cfb / channel.cf, 0.1);

        $display("  frames read: %0d", cds_reads);

        // Report the dead times, which every whole frame checks five times
        frame_label = "offset-storing switches";
        if (dead_times < 5 * cds_reads)
            fail($sformatf("%0d dead times checked in %0d frames, not at least %0d",
                           dead_times, cds_reads, 5 * cds_reads));
        $display("  dead times checked: %0d, shortest after az opens %0.1f ns, before az closes %0.1f ns",
                 dead_times, shortest_closing, shortest_opening);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// Channel model frames under the sequencer
`timescale 1ns/1ps

// OFFSET_STORING = 1 reads the offset-storing stage (model/cds_os.sv) on the CTIA in place of the
// two-capacitor CDS and its followers.
module tb_frame #(
    parameter bit OFFSET_STORING = 1'b0
);

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic gain_low = 1'b0;
    logic [7:0] n_int = 8'd20;
    logic [7:0] n_settle = 8'd40;
    logic rst, gain, sr, ss, valid;
    logic az, tr, cap, int_;
    real iph = 20e-12;
    real outr, outs, ctia, out, vcm;
    real iph_pa = 20.0;
    real release_us;
    integer frames = 1;
    integer value, frame;

    sequencer core (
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

    channel_model #(.PASSIVE_CDS(!OFFSET_STORING)) channel (
        .rst  (rst),
        .gain (gain),
        .sr   (sr),
        .ss   (ss),
        .iph  (iph),
        .outr (outr),
        .outs (outs),
        .ctia (ctia)
    );

    if (OFFSET_STORING) begin : offset_storing
        cds_os_model stage (
            .az   (az),
            .tr   (tr),
            .cap  (cap),
            .int_ (int_),
            .hold (ss),
            .ctia (ctia),
            .out  (out),
            .vcm  (vcm)
        );
    end

    // 1 MHz clock, first rising edge at 0.5 us as on the transistor bench
    initial begin
        #500;
        forever begin
            clk = 1'b1;
            #500 clk = 1'b0;
            #500;
        end
    end

    // Read the frame settings
    initial begin
        if ($value$plusargs("iph_pa=%f", iph_pa))
            iph = iph_pa * 1e-12;
        if ($value$plusargs("gain_low=%d", value))
            gain_low = value[0];
        n_settle = gain_low ? 8'd4 : 8'd40;
        if ($value$plusargs("n_int=%d", value))
            n_int = value[7:0];
        if ($value$plusargs("n_settle=%d", value))
            n_settle = value[7:0];
        if ($value$plusargs("frames=%d", value))
            frames = value;
    end

    // Assert reset as an edge, which clears the synchroniser as in co-simulation, then release
    // it at +release_us (0.2 us unless given), so the first frame starts 2.3 us later, on the
    // clock edge where the transistor benches start theirs
    initial begin
        if (!$value$plusargs("release_us=%f", release_us))
            release_us = 0.2;
        #1 rst_n = 1'b0;
        #(1000.0 * release_us + 4.0) rst_n = 1'b1;
    end

    // Print each CDS output 2 us into its read, where the transistor benches take it
    initial begin
        for (frame = 1; frame <= frames; frame = frame + 1) begin
            @(posedge valid);
            $display("t_read_us = %.4f", $realtime / 1000.0);
            #2000;
            $display("frame %0d gain_low %0d n_int %0d iph_pa %g", frame, gain_low, n_int, iph_pa);
            $display("cds_mv = %.6f", 1000.0 * (OFFSET_STORING ? vcm - out : outs - outr));
        end
        $finish;
    end

endmodule

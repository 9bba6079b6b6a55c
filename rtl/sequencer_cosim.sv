// Sequencer wrapper for d_cosim
`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [26:0] din,
    output wire [4:0]  dout
);

    // Unpack the input vector, clk first
    wire       clk           = din[26];
    wire       rst_n         = din[25];
    wire       gain_low      = din[24];
    wire [7:0] n_int         = din[23:16];
    wire [7:0] n_settle_high = din[15:8];
    wire [7:0] n_settle_low  = din[7:0];

    sequencer core (
        .clk      (clk),
        .rst_n    (rst_n),
        .gain_low (gain_low),
        .n_int    (n_int),
        .n_settle (gain_low ? n_settle_low : n_settle_high),
        .rst      (dout[4]),
        .gain     (dout[3]),
        .sr       (dout[2]),
        .ss       (dout[1]),
        .valid    (dout[0])
    );

endmodule

// Sequencer wrapper for d_cosim
`timescale 1ns/1ps

module sequencer_cosim (
    input  wire [26:0] din,
    output wire [8:0]  dout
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
        .rst      (dout[8]),
        .gain     (dout[7]),
        .sr       (dout[6]),
        .ss       (dout[5]),
        .valid    (dout[4]),
        .az       (dout[3]),
        .tr       (dout[2]),
        .cap      (dout[1]),
        .int_     (dout[0])
    );

endmodule

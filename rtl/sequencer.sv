// Readout frame sequencer

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gain_low,
    input  logic [7:0] n_int,
    input  logic [7:0] n_settle,
    output logic       rst,
    output logic       gain,
    output logic       sr,
    output logic       ss,
    output logic       valid,
    output logic       az,
    output logic       tr,
    output logic       cap,
    output logic       int_    // int switch, renamed because int is a SystemVerilog keyword
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        RESET     = 3'd1,
        RELEASE   = 3'd2,
        SETTLE    = 3'd3,
        INTEGRATE = 3'd4,
        READ      = 3'd5
    } phase_t;

    localparam logic [7:0] RESET_CYCLES   = 8'd4;
    localparam logic [7:0] RELEASE_CYCLES = 8'd5;
    localparam logic [7:0] READ_CYCLES    = 8'd3;

    // Yosys would recode the register one-hot and drop the default branch, which leaves an
    // all-zero state that never returns to IDLE
    (* fsm_encoding = "none" *) phase_t phase;
    phase_t     phase_next;
    logic [7:0] count, count_next;
    logic       frame_start;

    logic       frame_gain_low;
    logic [7:0] frame_n_int;
    logic [7:0] frame_n_settle;

    logic [1:0] reset_sync;
    logic       core_rst_n;

    logic       window;
    logic       window_late;

    // Step through the phases
    always_comb begin
        phase_next = phase;
        count_next = count + 8'd1;

        case (phase)
            IDLE: begin
                phase_next = RESET;
                count_next = 8'd0;
            end
            RESET:
                if (count == RESET_CYCLES - 8'd1) begin
                    phase_next = RELEASE;
                    count_next = 8'd0;
                end
            RELEASE:
                if (count == RELEASE_CYCLES - 8'd1) begin
                    phase_next = SETTLE;
                    count_next = 8'd0;
                end
            SETTLE:
                if (count == frame_n_settle - 8'd1) begin
                    phase_next = INTEGRATE;
                    count_next = 8'd0;
                end
            INTEGRATE:
                if (count == frame_n_int - 8'd1) begin
                    phase_next = READ;
                    count_next = 8'd0;
                end
            READ:
                if (count == READ_CYCLES - 8'd1) begin
                    phase_next = RESET;
                    count_next = 8'd0;
                end
            default: begin
                phase_next = IDLE;
                count_next = 8'd0;
            end
        endcase
    end

    assign frame_start = (phase_next == RESET) && (phase != RESET);

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign core_rst_n = reset_sync[1];

    // Register state, frame settings and switch drives
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) begin
            phase          <= IDLE;
            count          <= 8'd0;
            frame_gain_low <= 1'b0;
            frame_n_int    <= 8'd0;
            frame_n_settle <= 8'd0;
            rst            <= 1'b1;
            gain           <= 1'b1;
            sr             <= 1'b1;
            ss             <= 1'b1;
            valid          <= 1'b0;
            window         <= 1'b0;
        end else begin
            phase <= phase_next;
            count <= count_next;

            // Take a zero count as one, so that gain, sr and ss never open on one clock edge
            if (frame_start) begin
                frame_gain_low <= gain_low;
                frame_n_int    <= (n_int == 8'd0) ? 8'd1 : n_int;
                frame_n_settle <= (n_settle == 8'd0) ? 8'd1 : n_settle;
            end

            rst   <= (phase_next == IDLE) || (phase_next == RESET);
            gain  <= (phase_next == IDLE) || (phase_next == RESET) || (phase_next == RELEASE)
                     || frame_gain_low;
            sr    <= (phase_next != INTEGRATE) && (phase_next != READ);
            ss    <= (phase_next != READ);
            valid <= (phase_next == READ);

            window <= (phase_next == INTEGRATE) || (phase_next == READ);
        end
    end

    // Delay the integrate and read window by half a clock
    always_ff @(negedge clk or negedge core_rst_n) begin
        if (!core_rst_n)
            window_late <= 1'b0;
        else
            window_late <= window;
    end

    // Drive the offset-storing stage's switches. window moves on rising edges and window_late on
    // falling ones, so no gate below sees both inputs change at once and none can glitch.
    assign az   = !window && !window_late;
    assign tr   = window && window_late;
    assign cap  = !window_late;
    assign int_ = window && window_late;

endmodule

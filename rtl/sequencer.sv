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
    output logic       valid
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
    localparam logic [7:0] RELEASE_CYCLES = 8'd3;
    localparam logic [7:0] READ_CYCLES    = 8'd3;

    phase_t     phase, phase_next;
    logic [7:0] count, count_next;
    logic       frame_start;

    logic       frame_gain_low;
    logic [7:0] frame_n_int;
    logic [7:0] frame_n_settle;

    // Skip a phase whose count is zero. n_settle = 0 opens sr straight after
    // gain release, and n_int = 0 opens sr and ss on the same edge.
    phase_t after_release, after_settle;

    always_comb begin
        after_settle = READ;
        if (frame_n_int != 8'd0)
            after_settle = INTEGRATE;

        after_release = after_settle;
        if (frame_n_settle != 8'd0)
            after_release = SETTLE;
    end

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
                    phase_next = after_release;
                    count_next = 8'd0;
                end
            SETTLE:
                if (count == frame_n_settle - 8'd1) begin
                    phase_next = after_settle;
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

    // Register state, frame settings and switch drives
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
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
        end else begin
            phase <= phase_next;
            count <= count_next;

            if (frame_start) begin
                frame_gain_low <= gain_low;
                frame_n_int    <= n_int;
                frame_n_settle <= n_settle;
            end

            rst   <= (phase_next == IDLE) || (phase_next == RESET);
            gain  <= (phase_next == IDLE) || (phase_next == RESET) || (phase_next == RELEASE)
                     || frame_gain_low;
            sr    <= (phase_next != INTEGRATE) && (phase_next != READ);
            ss    <= (phase_next != READ);
            valid <= (phase_next == READ);
        end
    end

endmodule

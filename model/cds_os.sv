// Offset-storing stage, real-number model
`timescale 1ns/1ps

// The stage stores the CTIA level while az and cap are closed, no higher than the capped level,
// and then gives vcm - out = G (ctia - stored) until hold opens. The switches' charge enters as
// one pedestal on vcm - out at the level where hold opens.
module cds_os_model (
    input  logic az, tr, cap, int_, hold,
    input  real  ctia,
    output real  out, vcm
);

    localparam real STEP_NS = 10.0;
    localparam int PEDESTAL_POINTS = 5;

    // Parameters, every one from the file named by +stage_params
    real vcm_level, gain, out_low, out_high, cap_max;
    real pedestal_level[], pedestal[];

    bit ready = 1'b0;
    real stored;

    parameter_file #(.PLUSARG("stage_params"), .OWNER("cds_os_model")) parameters ();

    task automatic fail(input string message);
        $fatal(1, "cds_os_model: error: %s", message);
    endtask

    task automatic set_parameters;
        parameters.read();
        parameters.take("vcm", vcm_level);
        parameters.take("stage_gain", gain);
        parameters.take("out_low", out_low);
        parameters.take("out_high", out_high);
        parameters.take("cap_max", cap_max);
        parameters.take_table("pedestal_level", "pedestal", PEDESTAL_POINTS, pedestal_level, pedestal);
        parameters.check_used();
        if (gain <= 0.0)
            fail("stage_gain must be positive");
        if (!(out_low < vcm_level && vcm_level < out_high))
            fail("the output window does not hold vcm");
    endtask

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    initial begin
        set_parameters();
        vcm = vcm_level;
        out = vcm_level;
        stored = 0.0;
        ready = 1'b1;
    end

    // Hold the output with its pedestal
    always @(negedge hold)
        if (ready)
            out = clip(out - parameters.interpolate(pedestal_level, pedestal, ctia), out_low, out_high);

    // Follow the CTIA, one step every STEP_NS
    // Between az opening and tr closing the amplifier has no feedback, and out is not read then.
    always #(STEP_NS) begin
        if (!ready)
            fail("the stage stepped before its parameters were read");
        if (az) begin
            if (cap)
                stored = ctia < cap_max ? ctia : cap_max;
            out = vcm_level;
        end else if (tr && int_ && hold)
            out = clip(vcm_level - gain * (ctia - stored), out_low, out_high);
    end

endmodule

// Readout channel, real-number model
`timescale 1ns/1ps

module channel_model (
    input  logic rst, gain, sr, ss,
    input  real  iph,
    output real  outr, outs
);

    localparam real STEP_NS = 10.0;

    // Typical values, from the model bench at tt with the OTA and T-network extracted
    real vref              = 0.9;
    real cpd               = 1.3e-12;
    real idark             = 1.415e-15;
    real cfb               = 1.996e-15;
    real cf                = 24.18e-15;
    real cin_high          = 175.0e-15;
    real cin_low           = 154.7e-15;
    real cout_high         = 59.04e-15;
    real cout_low          = 296.4e-15;
    real cds_tracking      = 1031.0e-15;
    real cr                = 117.0e-15;
    real gm                = 119.8e-6;
    real a0                = 48570.0;
    real window_low        = 0.6095;
    real window_high       = 2.869;
    real reset_pedestal    = -12.34e-3;
    real gain_pedestal     = -7.454e-3;
    real sr_pedestal       = 1.894e-3;
    real sr_pedestal_slope = -5.055e-3;
    real ss_pedestal       = 0.273e-3;
    real ss_pedestal_slope = -0.993e-3;
    real hr_max            = 1.649;
    real hs_max            = 2.481;
    real follower_gain     = 0.999;
    real follower_offset   = 0.6755;
    real follower_max      = 3.3;

    // Loop state
    real v_ideal, v_out, hr, hs;
    real c_int, beta, c_load, tau;

    // Read the parameter file named by +model_params
    task automatic read_parameters;
        string path, name;
        real value;
        integer file, count, line;
        if (!$value$plusargs("model_params=%s", path))
            return;
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("channel_model: error: cannot open %s", path);
            $finish(1);
        end
        line = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            line = line + 1;
            if (count == 2)
                set_parameter(name, value);
            else if (count > 0 || !$feof(file)) begin
                $display("channel_model: error: %s line %0d is not a name and a value", path, line);
                $finish(1);
            end
        end
        $fclose(file);
    endtask

    task automatic set_parameter(input string name, input real value);
        if (name == "vref") vref = value;
        else if (name == "cpd") cpd = value;
        else if (name == "idark") idark = value;
        else if (name == "cfb") cfb = value;
        else if (name == "cf") cf = value;
        else if (name == "cin_high") cin_high = value;
        else if (name == "cin_low") cin_low = value;
        else if (name == "cout_high") cout_high = value;
        else if (name == "cout_low") cout_low = value;
        else if (name == "cds_tracking") cds_tracking = value;
        else if (name == "cr") cr = value;
        else if (name == "gm") gm = value;
        else if (name == "a0") a0 = value;
        else if (name == "window_low") window_low = value;
        else if (name == "window_high") window_high = value;
        else if (name == "reset_pedestal") reset_pedestal = value;
        else if (name == "gain_pedestal") gain_pedestal = value;
        else if (name == "sr_pedestal") sr_pedestal = value;
        else if (name == "sr_pedestal_slope") sr_pedestal_slope = value;
        else if (name == "ss_pedestal") ss_pedestal = value;
        else if (name == "ss_pedestal_slope") ss_pedestal_slope = value;
        else if (name == "hr_max") hr_max = value;
        else if (name == "hs_max") hs_max = value;
        else if (name == "follower_gain") follower_gain = value;
        else if (name == "follower_offset") follower_offset = value;
        else if (name == "follower_max") follower_max = value;
        else begin
            $display("channel_model: error: unknown parameter %s", name);
            $finish(1);
        end
    endtask

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // Sampling pedestals are measured at 1.0 V and change linearly with the level
    function automatic real pedestal(input real level, input real at_one_volt, input real slope);
        return at_one_volt + slope * (level - 1.0);
    endfunction

    function automatic real follower(input real level);
        real out;
        out = follower_offset + follower_gain * level;
        return out > follower_max ? follower_max : out;
    endfunction

    initial begin
        read_parameters();
        v_ideal = vref;
        v_out = vref;
        hr = vref;
        hs = vref;
        outr = follower(hr);
        outs = follower(hs);
    end

    // Switch edges
    always @(negedge rst) v_ideal = v_ideal + reset_pedestal;
    always @(negedge gain) if (!rst) v_ideal = v_ideal + gain_pedestal;
    always @(negedge sr) hr = hr + pedestal(hr, sr_pedestal, sr_pedestal_slope);
    always @(negedge ss) hs = hs + pedestal(hs, ss_pedestal, ss_pedestal_slope);

    // CTIA and samples, one step every STEP_NS
    always #(STEP_NS) begin
        if (rst) begin
            v_ideal = vref;
            v_out = vref;
        end else begin
            // Integrate on Cf in low gain and on the T-network's Cfb = C2*Cf/(Cf+C1+C2) in high gain,
            // short by 1/(A0*beta) of finite loop gain, behind the loop's lag tau = CL/(beta*gm).
            c_int = gain ? cf : cfb;
            beta = c_int / (cpd + (gain ? cin_low : cin_high) + c_int);
            c_load = (gain ? cout_low : cout_high) + cds_tracking - (sr ? 0.0 : cr);
            tau = c_load / (beta * gm);
            v_ideal = v_ideal + (iph + idark) * STEP_NS * 1e-9 / (c_int * (1.0 + 1.0 / (a0 * beta)));
            v_out = v_ideal + (v_out - v_ideal) * $exp(-STEP_NS * 1e-9 / tau);
        end
        v_out = clip(v_out, window_low, window_high);

        if (sr) hr = v_out < hr_max ? v_out : hr_max;
        if (ss) hs = v_out < hs_max ? v_out : hs_max;
        outr = follower(hr);
        outs = follower(hs);
    end

endmodule

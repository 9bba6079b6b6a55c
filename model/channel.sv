// Readout channel, real-number model
`timescale 1ns/1ps

// With PASSIVE_CDS = 0 the model is the CTIA alone, loaded by cds_tracking, and a stage model
// reads ctia. outr and outs then stay at zero, and the parameter file holds the CTIA's names only.
module channel_model #(
    parameter bit PASSIVE_CDS = 1'b1
) (
    input  logic rst, gain, sr, ss,
    input  real  iph,
    output real  outr, outs, ctia
);

    localparam real STEP_NS = 10.0;
    localparam int PEDESTAL_POINTS = 5;
    localparam int A0_POINTS = 15;

    // Parameters, every one from the file named by +model_params
    real vref, cpd, idark, cfb, cf, cin_high, cin_low, cout_high, cout_low;
    real cds_tracking, cr, gm, window_low, window_high;
    real reset_pedestal, gain_pedestal, sr_kick, hr_max, hs_max;
    real follower_gain, follower_offset, follower_max;
    real sr_level[], sr_pedestal[], ss_level[], ss_pedestal[], a0_level[], a0[];

    // Loop state
    bit ready = 1'b0;
    real v_ideal, v_out, hr, hs;
    real c_int, beta, c_load, tau;

    parameter_file #(.PLUSARG("model_params"), .OWNER("channel_model")) parameters ();

    task automatic fail(input string message);
        $fatal(1, "channel_model: error: %s", message);
    endtask

    task automatic set_parameters;
        parameters.read();
        parameters.take("vref", vref);
        parameters.take("cpd", cpd);
        parameters.take("idark", idark);
        parameters.take("cfb", cfb);
        parameters.take("cf", cf);
        parameters.take("cin_high", cin_high);
        parameters.take("cin_low", cin_low);
        parameters.take("cout_high", cout_high);
        parameters.take("cout_low", cout_low);
        parameters.take("cds_tracking", cds_tracking);
        parameters.take("gm", gm);
        parameters.take("window_low", window_low);
        parameters.take("window_high", window_high);
        parameters.take("reset_pedestal", reset_pedestal);
        parameters.take("gain_pedestal", gain_pedestal);
        parameters.take("sr_kick", sr_kick);
        parameters.take_table("a0_level", "a0", A0_POINTS, a0_level, a0);

        // two-capacitor CDS and its followers
        if (PASSIVE_CDS) begin
            parameters.take("cr", cr);
            parameters.take("hr_max", hr_max);
            parameters.take("hs_max", hs_max);
            parameters.take("follower_gain", follower_gain);
            parameters.take("follower_offset", follower_offset);
            parameters.take("follower_max", follower_max);
            parameters.take_table("sr_level", "sr_pedestal", PEDESTAL_POINTS, sr_level, sr_pedestal);
            parameters.take_table("ss_level", "ss_pedestal", PEDESTAL_POINTS, ss_level, ss_pedestal);
        end

        parameters.check_used();
        if (cfb <= 0.0 || cf <= 0.0 || gm <= 0.0)
            fail("cfb, cf and gm must be positive");
        foreach (a0[k])
            if (a0[k] <= 0.0)
                fail("every a0 must be positive");
    endtask

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    function automatic real follower(input real level);
        real out;
        out = follower_offset + follower_gain * level;
        return out > follower_max ? follower_max : out;
    endfunction

    initial begin
        set_parameters();
        v_ideal = vref;
        v_out = vref;
        hr = vref;
        hs = vref;
        outr = PASSIVE_CDS ? follower(hr) : 0.0;
        outs = PASSIVE_CDS ? follower(hs) : 0.0;
        ctia = v_out;
        ready = 1'b1;
    end

    // Switch edges
    // The sr kick steps the CTIA output after hr is held, and the loop then pulls it back. The
    // offset-storing stage opens az on the same edge and kicks the CTIA as its tr closes half a
    // clock later, which its parameter file gives as the sr kick. Edges at time zero, before the
    // parameters are read, are those of the sequencer's reset.
    always @(negedge rst) if (ready) v_ideal = v_ideal + reset_pedestal;
    always @(negedge gain) if (ready && !rst) v_ideal = v_ideal + gain_pedestal;
    always @(negedge sr) if (ready) begin
        if (PASSIVE_CDS)
            hr = hr + parameters.interpolate(sr_level, sr_pedestal, hr);
        v_out = v_out + sr_kick;
    end
    always @(negedge ss) if (ready && PASSIVE_CDS) hs = hs + parameters.interpolate(ss_level, ss_pedestal, hs);

    // CTIA and samples, one step every STEP_NS
    always #(STEP_NS) begin
        if (!ready)
            fail("the CTIA stepped before its parameters were read");
        if (rst) begin
            v_ideal = vref;
            v_out = vref;
        end else begin
            // Integrate on Cf in low gain and on the T-network's Cfb = C2*Cf/(Cf+C1+C2) in high gain,
            // short by 1/(A0*beta) of finite loop gain at the present output level, behind the
            // loop's lag tau = CL/(beta*gm).
            c_int = gain ? cf : cfb;
            beta = c_int / (cpd + (gain ? cin_low : cin_high) + c_int);
            c_load = (gain ? cout_low : cout_high) + cds_tracking - ((PASSIVE_CDS && !sr) ? cr : 0.0);
            tau = c_load / (beta * gm);
            v_ideal = v_ideal + (iph + idark) * STEP_NS * 1e-9
                      / (c_int * (1.0 + 1.0 / (parameters.interpolate(a0_level, a0, v_out) * beta)));
            v_out = v_ideal + (v_out - v_ideal) * $exp(-STEP_NS * 1e-9 / tau);
        end
        v_out = clip(v_out, window_low, window_high);
        ctia = v_out;

        if (PASSIVE_CDS) begin
            if (sr) hr = v_out < hr_max ? v_out : hr_max;
            if (ss) hs = v_out < hs_max ? v_out : hs_max;
            outr = follower(hr);
            outs = follower(hs);
        end
    end

endmodule

// Parameter file of a real-number model, named by +PLUSARG=FILE: one name and value a line
module parameter_file #(
    parameter PLUSARG = "model_params",
    parameter OWNER = "channel_model"
);

    string names[$];
    real values[$];
    bit used[$];
    string path;

    task automatic fail(input string message);
        $fatal(1, "%s: error: %s", OWNER, message);
    endtask

    // Read every line, refusing garbled values and names given twice
    task automatic read;
        string line, name, text, rest;
        real value;
        integer file, count, number;
        if (!$value$plusargs({PLUSARG, "=%s"}, path))
            fail($sformatf("no parameter file; give +%s=FILE", PLUSARG));
        file = $fopen(path, "r");
        if (file == 0)
            fail($sformatf("cannot open %s", path));
        number = 0;
        while ($fgets(line, file) > 0) begin
            number = number + 1;
            name = "";
            count = $sscanf(line, "%s %s %s", name, text, rest);
            if (count <= 0 || name == "" || name.substr(0, 0) == "#")
                continue;
            if (count != 2)
                fail($sformatf("%s line %0d is not a name and a value", path, number));

            // the whole value must be a finite number
            count = $sscanf(text, "%f%s", value, rest);
            if (count != 1 || value != value || value - value != 0.0)
                fail($sformatf("%s line %0d: %s is not a number", path, number, text));
            foreach (names[k])
                if (names[k] == name)
                    fail($sformatf("%s line %0d: %s is given twice", path, number, name));
            names.push_back(name);
            values.push_back(value);
            used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    task automatic take(input string name, output real value);
        foreach (names[k])
            if (names[k] == name) begin
                used[k] = 1'b1;
                value = values[k];
                return;
            end
        fail($sformatf("%s has no parameter %s", path, name));
    endtask

    task automatic take_table(input string levels_name, input string values_name, input int points,
                              output real levels[], output real entries[]);
        real level, value;
        levels = new[points];
        entries = new[points];
        for (int k = 0; k < points; k++) begin
            take($sformatf("%s_%0d", levels_name, k + 1), level);
            take($sformatf("%s_%0d", values_name, k + 1), value);
            levels[k] = level;
            entries[k] = value;
            if (k > 0 && levels[k] <= levels[k - 1])
                fail($sformatf("%s_1 to %s_%0d do not rise", levels_name, levels_name, points));
        end
    endtask

    // Linear between the table's levels, held at its end values outside them
    function automatic real interpolate(input real levels[], input real values[], input real level);
        int last;
        last = levels.size() - 1;
        if (level <= levels[0])
            return values[0];
        if (level >= levels[last])
            return values[last];
        for (int k = 1; k <= last; k++)
            if (level <= levels[k])
                return values[k - 1] + (values[k] - values[k - 1]) * (level - levels[k - 1]) / (levels[k] - levels[k - 1]);
        return values[last];
    endfunction

    // Refuse a name that no model took
    task automatic check_used;
        foreach (names[k])
            if (!used[k])
                fail($sformatf("%s: unknown parameter %s", path, names[k]));
    endtask

endmodule

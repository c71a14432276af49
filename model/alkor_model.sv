`timescale 1ns / 1ps

// Real-number model of the modulator, one clock a step:
//   v[n+1] = clip(p v[n] + k (x[n] + g vos - b[n]) + e(x[n]), +-swing),  b[n] = v[n] >= 0
// x is the input normalized to [0, 1], (1 + vind / vref) / 2, and v the integrator state
// in units of 2 vref. Parameters start ideal and are replaced by load().
module alkor_model (
    input  logic       clk,
    input  real        x,
    input  logic       cal,
    input  logic [4:0] trim,
    output logic       bit_out
);

    localparam int MAX_LEVELS = 16;

    real leak_p = 1.0;
    real step_k = 1.0;
    real swing = 1.0e9;
    real offset [0:31];
    real level_x [0:MAX_LEVELS-1];
    real level_error [0:MAX_LEVELS-1];
    int  levels = 0;

    real v = 0.0;

    initial begin
        foreach (offset[code]) offset[code] = 0.0;
        bit_out = 1'b0;
    end

    // e(x), linear between the lin levels and along the end segments beyond them
    function automatic real transfer_error(input real level);
        int low;
        if (levels < 2) return 0.0;
        low = 0;
        while (low < levels - 2 && level > level_x[low + 1]) low++;
        return level_error[low] + (level - level_x[low])
               * (level_error[low + 1] - level_error[low]) / (level_x[low + 1] - level_x[low]);
    endfunction

    function automatic real clip(input real value);
        if (value > swing) return swing;
        if (value < -swing) return -swing;
        return value;
    endfunction

    // with cal high the input is open and its resistors joined, so the integrator sees the
    // offset once (g = 1) and no signal; in conversion the offset counts twice (g = 2)
    always @(negedge clk) begin
        real level;
        real gain;
        logic decision;
        level = cal ? 0.5 : x;
        gain = cal ? 1.0 : 2.0;
        decision = (v >= 0.0);
        bit_out <= decision;
        v = clip(leak_p * v + step_k * (level + gain * offset[trim] - (decision ? 1.0 : 0.0))
                 + transfer_error(level));
    end

    // parameter file, one "name value" a line: leak_p, step_k, swing, offset_<code> for codes
    // 0 to 31, and level_x and level_error pairs in rising order of x
    task automatic load(input string path);
        int handle;
        int fields;
        string name;
        real value;
        int code;
        logic have_x;
        have_x = 1'b0;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "alkor_model: cannot open %s", path);
        levels = 0;
        while (!$feof(handle)) begin
            fields = $fscanf(handle, "%s %f\n", name, value);
            if (fields != 2) $fatal(1, "alkor_model: unreadable line in %s", path);
            if (name == "leak_p") leak_p = value;
            else if (name == "step_k") step_k = value;
            else if (name == "swing") swing = value;
            else if (name == "level_x") begin
                if (levels == MAX_LEVELS) $fatal(1, "alkor_model: more than %0d levels", MAX_LEVELS);
                if (have_x || (levels > 0 && value <= level_x[levels - 1]))
                    $fatal(1, "alkor_model: level_x out of order");
                level_x[levels] = value;
                have_x = 1'b1;
            end else if (name == "level_error") begin
                if (!have_x) $fatal(1, "alkor_model: level_error without level_x");
                level_error[levels] = value;
                levels++;
                have_x = 1'b0;
            end else if ($sscanf(name, "offset_%d", code) == 1) begin
                if (code < 0 || code > 31) $fatal(1, "alkor_model: no trim code %s", name);
                offset[code] = value;
            end else $fatal(1, "alkor_model: unknown parameter %s", name);
        end
        $fclose(handle);
        if (have_x) $fatal(1, "alkor_model: level_x without level_error");
    endtask

endmodule

`timescale 1ns / 1ps

module model_sweep;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_en = 1'b0;
    real  x = 0.5;
    logic bit_out;
    logic [4:0] trim;
    logic cal;
    logic [9:0] data;
    logic valid;
    logic busy;
    logic overrange;

    alkor_model model (.clk(clk), .x(x), .cal(cal), .trim(trim), .bit_out(bit_out));

    alkor_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .bit_in(bit_out),
        .trim(trim), .cal(cal), .data(data), .valid(valid), .busy(busy), .overrange(overrange)
    );

    always #250 clk = ~clk;

    string params;
    string mode;
    int levels;
    int conversions;
    int drop;
    int clocks;
    real low;
    real high;
    real start;
    real total;
    int ones;

    task automatic next_valid(output int code);
        do @(posedge clk); while (!valid);
        code = data;
    endtask

    initial begin
        if ($value$plusargs("params=%s", params)) model.load(params);
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "model_sweep: no +mode");

        // dc levels, each the mean of a number of conversions after some that are dropped
        if (mode == "sweep") begin
            if (!$value$plusargs("levels=%d", levels) || !$value$plusargs("conversions=%d", conversions)
                || !$value$plusargs("drop=%d", drop) || !$value$plusargs("low=%f", low)
                || !$value$plusargs("high=%f", high))
                $fatal(1, "model_sweep: sweep needs +levels +conversions +drop +low +high");
            repeat (2) @(negedge clk);
            rst_n = 1'b1;
            for (int level = 0; level < levels; level++) begin
                int code;
                x = low + (high - low) * level / (levels - 1);
                repeat (drop) next_valid(code);
                total = 0.0;
                for (int conversion = 0; conversion < conversions; conversion++) begin
                    next_valid(code);
                    total += code;
                end
                $display("level %0d x %.9f mean %.6f", level, x, total / conversions);
            end

        // the modulator alone from a given state, counting the decisions of each clock
        end else if (mode == "count") begin
            string bits;
            if (!$value$plusargs("x=%f", x) || !$value$plusargs("start=%f", start)
                || !$value$plusargs("clocks=%d", clocks))
                $fatal(1, "model_sweep: count needs +x +start +clocks");
            force trim = 5'b10000;
            force cal = 1'b0;
            model.v = start;
            ones = 0;
            bits = "";
            for (int clock = 0; clock < clocks; clock++) begin
                @(negedge clk);
                #1;
                ones += bit_out;
                if (clock < 64) bits = {bits, bit_out ? "1" : "0"};
            end
            $display("count %0d last %.9f", ones, model.v);
            $display("bits %s", bits);
        end else $fatal(1, "model_sweep: unknown mode %s", mode);
        $finish;
    end

endmodule

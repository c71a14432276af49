`timescale 1ns / 1ps

module cal_tb;

    localparam int CAL_CLOCKS = 8192;
    localparam int CONV_CLOCKS = 1024;
    localparam int DISCARD_CLOCKS = 32;
    localparam int STEPS = 6;

    // a model offset of 1 is 2 vref, 1.8 V at the ota input
    localparam real OFFSET_VOLTS = 1.8;

    logic clk = 1'b0;
    logic rst_n;
    logic cal_en = 1'b1;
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

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    string params;
    int conversions;
    int step;
    int count;
    int clocks;
    int best;
    logic [4:0] code;
    logic [4:0] chosen;

    initial begin
        if (!$value$plusargs("params=%s", params)) $fatal(1, "cal_tb: no +params");
        if (!$value$plusargs("conversions=%d", conversions)) conversions = 4;
        model.load(params);
        $display("params %s", params);

        #100 rst_n = 1'b0;
        repeat (4) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;
        @(posedge clk);
        #1;
        if (cal !== 1'b1) $fatal(1, "cal_tb: cal not set on the first clock with cal_en high");

        // each step discards 32 clocks and counts 8192, with the code read before them
        step = 0;
        while (cal === 1'b1) begin
            if (step == STEPS) $fatal(1, "cal_tb: cal still high after %0d steps", STEPS);
            code = trim;
            repeat (DISCARD_CLOCKS) @(posedge clk);
            count = 0;
            repeat (CAL_CLOCKS) begin
                @(posedge clk);
                count += bit_out;
            end
            #1;
            step++;
            $display("step %0d code %b count %0d", step, code, count);
        end
        chosen = trim;

        best = 0;
        for (int index = 1; index < 32; index++)
            if (magnitude(model.offset[index]) < magnitude(model.offset[best])) best = index;
        $display("chosen_code %b", chosen);
        $display("chosen_residual_mv %.4f", 1e3 * OFFSET_VOLTS * model.offset[chosen]);
        $display("best_code %b", best[4:0]);
        $display("best_residual_mv %.4f", 1e3 * OFFSET_VOLTS * model.offset[best]);

        // conversions at 0 V, the offset counting twice
        $display("expected_count %.3f", CONV_CLOCKS * (0.5 + 2.0 * model.offset[chosen]
                                                       + model.transfer_error(0.5) / model.step_k));
        for (int index = 0; index < conversions; index++) begin
            clocks = 0;
            do begin
                @(posedge clk);
                #1;
                clocks++;
                if (clocks > 2 * CONV_CLOCKS) $fatal(1, "cal_tb: no valid within %0d clocks", 2 * CONV_CLOCKS);
            end while (valid !== 1'b1);
            $display("conversion %0d data %0d overrange %b", index + 1, data, overrange);
        end
        $finish(0);
    end

endmodule

`timescale 1ns / 1ps

module ctrl_reset_tb;

    // every input starts unknown, rst_n too, so that its first assertion is an edge
    logic clk;
    logic rst_n;
    logic cal_en;
    logic bit_in;
    logic [4:0] trim;
    logic cal;
    logic [9:0] data;
    logic valid;
    logic busy;
    logic overrange;

    alkor_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .bit_in(bit_in),
        .trim(trim), .cal(cal), .data(data), .valid(valid), .busy(busy), .overrange(overrange)
    );

    int unknown_outputs = 0;
    int checks = 0;
    string unknowns [$];
    string phase;
    logic [15:0] pattern = 16'hace1;

    task automatic look_at(input string name, input logic [9:0] value, input int width);
        for (int index = 0; index < width; index++)
            if (value[index] !== 1'b0 && value[index] !== 1'b1) begin
                unknown_outputs++;
                unknowns.push_back($sformatf("unknown %s[%0d] (%b) at %0t ns, %s", name, index, value[index], $time,
                                             phase));
            end
    endtask

    task automatic look();
        checks++;
        look_at("trim", {5'b0, trim}, 5);
        look_at("cal", {9'b0, cal}, 1);
        look_at("data", data, 10);
        look_at("valid", {9'b0, valid}, 1);
        look_at("busy", {9'b0, busy}, 1);
        look_at("overrange", {9'b0, overrange}, 1);
    endtask

    // fixed-seed bit stream, about half ones
    function automatic logic next_bit();
        pattern = {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
        return pattern[0];
    endfunction

    // one clock of 500 ns with the outputs read after each edge
    task automatic clock_cycle(input logic low, input logic high);
        clk = high;
        #1 look();
        #249 clk = low;
        #1 look();
        #249;
    endtask

    task automatic driven_clocks(input int number);
        repeat (number) begin
            clk = 1'b1;
            #1 look();
            #249 clk = 1'b0;
            bit_in = next_bit();
            #1 look();
            #249;
        end
    endtask

    initial begin
        #100;
        phase = "reset asserted, clock and inputs unknown";
        rst_n = 1'b0;
        #1 look();

        phase = "reset asserted, clock between x and 1, inputs unknown";
        repeat (8) clock_cycle(1'bx, 1'b1);
        phase = "reset asserted, clock between 0 and x, inputs unknown";
        repeat (8) clock_cycle(1'b0, 1'bx);
        phase = "reset asserted, clock toggling, inputs unknown";
        repeat (8) clock_cycle(1'b0, 1'b1);

        phase = "reset asserted, clock toggling, cal_en and bit_in toggling";
        cal_en = 1'b0;
        repeat (8) begin
            cal_en = ~cal_en;
            bit_in = next_bit();
            clock_cycle(1'b0, 1'b1);
            cal_en = 1'bx;
            bit_in = 1'bx;
            clock_cycle(1'b0, 1'b1);
            cal_en = 1'b1;
        end
        phase = "reset asserted, clock unknown, cal_en and bit_in toggling";
        clk = 1'bx;
        repeat (16) begin
            cal_en = ~cal_en;
            bit_in = ~bit_in;
            #125 look();
            cal_en = 1'bx;
            #125 look();
            cal_en = 1'b0;
            bit_in = 1'b1;
        end

        // released with cal_en high: the first part of the search
        phase = "released, cal_en high";
        cal_en = 1'b1;
        bit_in = 1'b0;
        clk = 1'b0;
        #250 rst_n = 1'b1;
        #250 driven_clocks(3000);

        // asserted again with unknown inputs, then released with cal_en low: two conversions
        phase = "asserted again, clock and inputs unknown";
        #100 rst_n = 1'b0;
        clk = 1'bx;
        cal_en = 1'bx;
        bit_in = 1'bx;
        #1 look();
        repeat (4) clock_cycle(1'b0, 1'bx);
        phase = "released, cal_en low";
        clk = 1'b0;
        cal_en = 1'b0;
        bit_in = 1'b1;
        #250 rst_n = 1'b1;
        #250 driven_clocks(2200);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        foreach (unknowns[index]) $display("%s", unknowns[index]);
        $finish(0);
    end

endmodule

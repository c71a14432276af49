`timescale 1ns / 1ps

module alkor_ctrl #(
    parameter int CONV_CLOCKS = 1024,
    parameter int CAL_CLOCKS = 8192,
    parameter int DISCARD_CLOCKS = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       bit_in,
    output logic [4:0] trim,
    output logic       cal,
    output logic [9:0] data,
    output logic       valid,
    output logic       busy,
    output logic       overrange
);

    localparam int COUNT_WIDTH = $clog2(CAL_CLOCKS + 1);
    localparam logic [4:0] TRIM_MID = 5'b10000;

    localparam logic [2:0] START = 3'd0;
    localparam logic [2:0] CAL_SETTLE = 3'd1;
    localparam logic [2:0] CAL_COUNT = 3'd2;
    localparam logic [2:0] CONV_SETTLE = 3'd3;
    localparam logic [2:0] CONV_COUNT = 3'd4;

    logic [2:0] state;
    logic [COUNT_WIDTH-1:0] clocks;
    logic [COUNT_WIDTH-1:0] ones;

    // a clipped integrator holds the bit, so a conversion counts only once the bit has changed
    // since reset or since a conversion that ended over range
    logic previous_bit;
    logic toggled;
    logic changed;
    logic changed_in_wait;

    // offset search
    logic [2:0] step;
    logic [4:0] tried;
    logic [COUNT_WIDTH-1:0] tried_ones;

    logic [COUNT_WIDTH-1:0] ones_next;
    logic [COUNT_WIDTH-1:0] half;
    logic [COUNT_WIDTH-1:0] distance_new;
    logic [COUNT_WIDTH-1:0] distance_old;
    logic [4:0] trial_bit;
    logic       over;

    assign ones_next = ones + COUNT_WIDTH'(bit_in);
    assign half = COUNT_WIDTH'(CAL_CLOCKS / 2);
    assign distance_new = (ones_next > half) ? ones_next - half : half - ones_next;
    assign distance_old = (tried_ones > half) ? tried_ones - half : half - tried_ones;
    assign trial_bit = 5'b10000 >> step;
    assign over = (ones_next == '0) || (ones_next == COUNT_WIDTH'(CONV_CLOCKS));
    assign toggled = bit_in != previous_bit;
    assign changed_in_wait = (clocks != '0) && (changed || toggled);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= START;
            clocks <= '0;
            previous_bit <= 1'b0;
            changed <= 1'b0;
            ones <= '0;
            step <= '0;
            tried <= TRIM_MID;
            tried_ones <= '0;
            trim <= TRIM_MID;
            cal <= 1'b0;
            data <= '0;
            valid <= 1'b0;
            busy <= 1'b1;
            overrange <= 1'b0;
        end else begin
            valid <= 1'b0;
            case (state)
                // cal_en is sampled here rather than in reset, which keeps the reset values constant
                START: begin
                    state <= cal_en ? CAL_SETTLE : CONV_SETTLE;
                    cal <= cal_en;
                end

                // the first clock of a wait is not compared with the one before it, because after
                // reset that bit may still be the one the flip-flop held while the clock was stopped
                CAL_SETTLE, CONV_SETTLE: begin
                    previous_bit <= bit_in;
                    changed <= changed_in_wait;
                    if (clocks + 1'b1 >= COUNT_WIDTH'(DISCARD_CLOCKS)) begin
                        clocks <= '0;
                        ones <= '0;
                        state <= (state == CAL_SETTLE) ? CAL_COUNT : CONV_COUNT;
                    end else begin
                        clocks <= clocks + 1'b1;
                    end
                end

                CAL_COUNT: begin
                    if (clocks + 1'b1 >= COUNT_WIDTH'(CAL_CLOCKS)) begin
                        clocks <= '0;
                        ones <= '0;
                        state <= CAL_SETTLE;
                        step <= step + 1'b1;
                        if (step < 3'd5) begin
                            // a higher code raises the count, so too many ones clears the bit
                            tried <= trim;
                            tried_ones <= ones_next;
                            // the sixth step measures the neighbour of the result that the fifth did not
                            if (step == 3'd4) begin
                                if (ones_next > half || trim != 5'b11111) begin
                                    trim <= (ones_next <= half) ? trim + 5'd1 : trim - 5'd1;
                                end else begin
                                    cal <= 1'b0;
                                    state <= CONV_SETTLE;
                                end
                            end else begin
                                trim <= ((ones_next <= half) ? trim : trim & ~trial_bit)
                                        | (trial_bit >> 1);
                            end
                        end else begin
                            // rounding step: keep the code whose count lies nearer half
                            if (distance_new >= distance_old) begin
                                trim <= tried;
                            end
                            cal <= 1'b0;
                            state <= CONV_SETTLE;
                        end
                    end else begin
                        clocks <= clocks + 1'b1;
                        ones <= ones_next;
                    end
                end

                // the first change of a bit held since the wait began ends a clip, and the count
                // starts again from there
                CONV_COUNT: begin
                    busy <= 1'b0;
                    previous_bit <= bit_in;
                    if (!changed && toggled) begin
                        changed <= 1'b1;
                        clocks <= '0;
                        ones <= '0;
                    end else if (clocks + 1'b1 >= COUNT_WIDTH'(CONV_CLOCKS)) begin
                        clocks <= '0;
                        ones <= '0;
                        valid <= 1'b1;
                        data <= (ones_next > COUNT_WIDTH'(1023)) ? 10'd1023 : ones_next[9:0];
                        overrange <= over;
                        // an over-range input leaves the integrator clipped, so the next count waits
                        if (over) begin
                            state <= CONV_SETTLE;
                        end
                    end else begin
                        clocks <= clocks + 1'b1;
                        ones <= ones_next;
                    end
                end

                default: ;
            endcase
        end
    end

endmodule

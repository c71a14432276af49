`timescale 1ns / 1ps

module ctrl_tb;

    localparam int CAL_CLOCKS = 8192;
    localparam int CONV_CLOCKS = 1024;
    localparam int DISCARD_CLOCKS = 32;
    localparam int HALF = CAL_CLOCKS / 2;
    localparam logic [4:0] TRIM_MID = 5'b10000;
    localparam int MAX_CONVERSIONS = 16;

    // a model offset of 1 is 2 vref, 1.8 V at the ota input
    localparam real VREF = 0.9;
    localparam real OFFSET_VOLTS = 2.0 * VREF;
    localparam real TRIM_VOLTS = 0.714e-3;

    // typical corner, from the model bench
    localparam real TT_LEAK = 0.999833564794;
    localparam real TT_STEP = 0.0958992482639;
    localparam real TT_SWING = 0.591922222222;

    // 3/32 keeps every integrator state a binary fraction, so that a count lands exactly
    localparam real EXACT_STEP = 0.09375;

    // one trim step is 13/32768, 3.25 counts in 8192 clocks (0.714 mV), and one count 4/32768
    localparam real EDGE_UNIT = 1.0 / 32768.0;

    localparam real PLUS_0V3 = (1.0 + 0.3 / VREF) / 2.0;
    localparam real PLUS_0V6 = (1.0 + 0.6 / VREF) / 2.0;
    localparam real MINUS_0V6 = (1.0 - 0.6 / VREF) / 2.0;
    localparam real PLUS_0V85 = (1.0 + 0.85 / VREF) / 2.0;
    localparam real MINUS_0V85 = (1.0 - 0.85 / VREF) / 2.0;
    localparam real MINUS_0V45 = (1.0 - 0.45 / VREF) / 2.0;
    localparam real PLUS_0V8 = (1.0 + 0.8 / VREF) / 2.0;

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

    alkor_ctrl #(
        .CONV_CLOCKS(CONV_CLOCKS), .CAL_CLOCKS(CAL_CLOCKS),
        .DISCARD_CLOCKS(DISCARD_CLOCKS)
    ) ctrl (
        .clk(clk), .rst_n(rst_n), .cal_en(cal_en), .bit_in(bit_out),
        .trim(trim), .cal(cal), .data(data), .valid(valid), .busy(busy), .overrange(overrange)
    );

    always #250 clk = ~clk;

    // results
    int failures = 0;
    string misses [$];
    string case_name;
    string case_note;
    int case_misses;

    // clock checks, each reported once for a case
    localparam int KINDS = 6;
    localparam int CAL_WRONG = 0;
    localparam int TRIM_WRONG = 1;
    localparam int BUSY_WRONG = 2;
    localparam int VALID_WRONG = 3;
    localparam int DATA_WRONG = 4;
    localparam int RESET_WRONG = 5;
    int wrong_clocks [KINDS];
    string first_wrong [KINDS];

    // outputs as they stood during the clock that ends at each rising edge
    int clock_count;
    logic seen_bit;
    logic [4:0] seen_trim;
    logic seen_cal;
    logic [9:0] seen_data;
    logic seen_valid;
    logic seen_busy;
    logic seen_over;

    // input changes at a given clock
    int step_clock;
    real step_x;
    int cal_en_clock;

    // what the outputs must hold
    logic [4:0] held_trim;
    logic [9:0] held_data;
    logic held_over;
    logic pending;
    logic [9:0] pending_data;
    logic pending_over;
    logic reporting;

    // search as counted here
    logic [4:0] codes [6];
    int counts [6];
    int steps;
    logic [4:0] expected_code;
    logic [4:0] other_code;
    logic tie;
    logic [4:0] chosen;

    // conversions as counted here and as reported
    int conversion_first [MAX_CONVERSIONS];
    int conversion_last [MAX_CONVERSIONS];
    int conversion_ones [MAX_CONVERSIONS];
    int conversion_wait [MAX_CONVERSIONS];
    int conversions;
    logic [9:0] reported_data [MAX_CONVERSIONS];
    logic reported_over [MAX_CONVERSIONS];
    int reported;
    int step_conversion;
    int step_offset;

    real table_offset [32];

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic string kind_name(input int kind);
        case (kind)
            CAL_WRONG: return "cal";
            TRIM_WRONG: return "trim";
            BUSY_WRONG: return "busy";
            VALID_WRONG: return "valid";
            DATA_WRONG: return "data or overrange";
            default: return "reset values";
        endcase
    endfunction

    task automatic miss(input string what);
        failures++;
        case_misses++;
        misses.push_back({"miss ", case_name, ": ", what});
    endtask

    task automatic expect_true(input logic ok, input string what);
        if (ok !== 1'b1) miss(what);
    endtask

    task automatic clock_wrong(input int kind, input string what);
        if (wrong_clocks[kind] == 0) first_wrong[kind] = $sformatf("clock %0d, %s", clock_count, what);
        wrong_clocks[kind]++;
    endtask

    task automatic begin_case(input string name);
        case_name = name;
        case_note = "";
        case_misses = 0;
        for (int kind = 0; kind < KINDS; kind++) wrong_clocks[kind] = 0;
        step_clock = -1;
        step_conversion = -1;
        cal_en_clock = -1;
        model.v = 0.0;
    endtask

    task automatic end_case();
        for (int kind = 0; kind < KINDS; kind++)
            if (wrong_clocks[kind] > 0)
                miss($sformatf("%s wrong on %0d clocks, first at %s", kind_name(kind), wrong_clocks[kind],
                               first_wrong[kind]));
        if (case_misses == 0) $display("case %s: pass%s", case_name, case_note);
        else $display("case %s: miss (%0d)%s", case_name, case_misses, case_note);
    endtask

    // model set-ups
    task automatic typical_transfer_error();
        model.levels = 7;
        model.level_x[0] = 0.0555555555556;
        model.level_error[0] = 4.95787017173e-05;
        model.level_x[1] = 0.166666666667;
        model.level_error[1] = 3.86260735773e-05;
        model.level_x[2] = 0.333333333333;
        model.level_error[2] = 2.06462259529e-05;
        model.level_x[3] = 0.5;
        model.level_error[3] = 2.9775591257e-06;
        model.level_x[4] = 0.666666666667;
        model.level_error[4] = -1.58222433701e-05;
        model.level_x[5] = 0.833333333333;
        model.level_error[5] = -3.37971689731e-05;
        model.level_x[6] = 0.944444444444;
        model.level_error[6] = -4.47507711173e-05;
    endtask

    task automatic typical_model();
        model.leak_p = TT_LEAK;
        model.step_k = TT_STEP;
        model.swing = TT_SWING;
        typical_transfer_error();
    endtask

    // the leak moves a count by up to (1 - p) N max|v| / k, which would hide a wrong neighbour
    task automatic lossless_model();
        typical_model();
        model.leak_p = 1.0;
    endtask

    task automatic exact_model();
        model.leak_p = 1.0;
        model.step_k = EXACT_STEP;
        model.swing = TT_SWING;
        model.levels = 0;
    endtask

    // trim tables
    task automatic load_table();
        for (int code = 0; code < 32; code++) model.offset[code] = table_offset[code];
    endtask

    task automatic linear_table(input real vos);
        for (int code = 0; code < 32; code++)
            table_offset[code] = (vos + TRIM_VOLTS * (code - 16)) / OFFSET_VOLTS;
        load_table();
    endtask

    task automatic weighted_table(input real vos, input real w0, input real w1, input real w2, input real w3,
                                  input real w4);
        real weights [5];
        real volts;
        weights[0] = w0;
        weights[1] = 2.0 * w1;
        weights[2] = 4.0 * w2;
        weights[3] = 8.0 * w3;
        weights[4] = 16.0 * w4;
        for (int code = 0; code < 32; code++) begin
            volts = vos - TRIM_VOLTS * weights[4];
            for (int bit_index = 0; bit_index < 5; bit_index++)
                if (code[bit_index]) volts += TRIM_VOLTS * weights[bit_index];
            table_offset[code] = volts / OFFSET_VOLTS;
        end
        load_table();
    endtask

    // edge_code counts HALF + edge_counts ones, and each step of the code adds 3.25 counts
    task automatic edge_table(input int edge_code, input int edge_counts);
        for (int code = 0; code < 32; code++)
            table_offset[code] = (4 * edge_counts + 13 * (code - edge_code)) * EDGE_UNIT;
        load_table();
    endtask

    task automatic pair_table(input int low_code, input int low_counts, input int high_counts);
        for (int code = 0; code < 32; code++)
            if (code <= low_code) table_offset[code] = (4 * low_counts + 13 * (code - low_code)) * EDGE_UNIT;
            else table_offset[code] = (4 * high_counts + 13 * (code - low_code - 1)) * EDGE_UNIT;
        load_table();
    endtask

    // offset seen by the search: with cal high the level is mid-scale and the offset counts once
    function automatic real search_residual(input logic [4:0] code);
        return model.offset[code] + model.transfer_error(0.5) / model.step_k;
    endfunction

    function automatic real conversion_mean(input real level, input logic [4:0] code);
        return CONV_CLOCKS * (level + 2.0 * model.offset[code] + model.transfer_error(level) / model.step_k);
    endfunction

    // a count of N clocks is N times the mean level within one count for the integrator state,
    // plus the leak's share (1 - p) sum(v) / k, where |v| stays below k max(level, 1 - level)
    function automatic real count_tolerance(input int clocks, input real level);
        return 1.0 + (1.0 - model.leak_p) * clocks * ((level > 0.5) ? level : 1.0 - level);
    endfunction

    // clock by clock
    task automatic tick();
        @(posedge clk);
        clock_count++;
        seen_bit = bit_out;
        seen_trim = trim;
        seen_cal = cal;
        seen_data = data;
        seen_valid = valid;
        seen_busy = busy;
        seen_over = overrange;
        if (clock_count == step_clock) x = step_x;
        if (clock_count == cal_en_clock) cal_en = ~cal_en;
    endtask

    function automatic logic at_reset_values(input logic [4:0] trim_value, input logic cal_value,
                                             input logic [9:0] data_value, input logic valid_value,
                                             input logic busy_value, input logic over_value);
        return trim_value === TRIM_MID && cal_value === 1'b0 && data_value === 10'd0 && valid_value === 1'b0
               && busy_value === 1'b1 && over_value === 1'b0;
    endfunction

    task automatic assert_reset(input int clocks);
        #100;
        rst_n = 1'b0;
        #1;
        expect_true(at_reset_values(trim, cal, data, valid, busy, overrange),
                    $sformatf("outputs at reset: trim %b cal %b data %0d valid %b busy %b overrange %b",
                              trim, cal, data, valid, busy, overrange));
        repeat (clocks) begin
            tick();
            if (!at_reset_values(seen_trim, seen_cal, seen_data, seen_valid, seen_busy, seen_over))
                clock_wrong(RESET_WRONG, "outputs left their reset values while reset was asserted");
        end
    endtask

    // release at a falling edge, so that the next rising edge is the first clock
    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        clock_count = 0;
        held_trim = TRIM_MID;
        held_data = '0;
        held_over = 1'b0;
        pending = 1'b0;
        reporting = 1'b0;
        reported = 0;
        conversions = 0;
        steps = 0;
    endtask

    task automatic first_clock();
        tick();
        if (!at_reset_values(seen_trim, seen_cal, seen_data, seen_valid, seen_busy, seen_over))
            clock_wrong(RESET_WRONG, "outputs left their reset values before the first clock");
    endtask

    task automatic calibration_clock(input logic [4:0] code);
        if (seen_cal !== 1'b1) clock_wrong(CAL_WRONG, $sformatf("cal %b during the search", seen_cal));
        if (seen_trim !== code) clock_wrong(TRIM_WRONG, $sformatf("trim %b while the search is at %b", seen_trim, code));
        if (seen_busy !== 1'b1) clock_wrong(BUSY_WRONG, "busy low during the search");
        if (seen_valid !== 1'b0) clock_wrong(VALID_WRONG, "valid during the search");
        if (seen_data !== held_data || seen_over !== held_over)
            clock_wrong(DATA_WRONG, "data or overrange changed during the search");
    endtask

    // the search on the counts taken here: five bits by the sign of count - 4096, then the
    // neighbour of the result that the fifth step did not measure, the nearer count winning
    task automatic calibrate();
        logic [4:0] code;
        logic [4:0] trial;
        logic done;
        int count;
        int distance_fifth;
        int distance_sixth;
        code = TRIM_MID;
        done = 1'b0;
        while (!done) begin
            codes[steps] = code;
            repeat (DISCARD_CLOCKS) begin
                tick();
                calibration_clock(code);
            end
            count = 0;
            repeat (CAL_CLOCKS) begin
                tick();
                calibration_clock(code);
                count += seen_bit;
            end
            counts[steps] = count;
            trial = 5'b10000 >> steps;
            if (steps < 4) begin
                code = ((count <= HALF) ? code : code & ~trial) | (trial >> 1);
            end else if (steps == 4) begin
                if (count <= HALF && code == 5'b11111) done = 1'b1;
                else code = (count <= HALF) ? code + 5'd1 : code - 5'd1;
            end else begin
                done = 1'b1;
            end
            steps++;
        end

        if (steps == 5) begin
            expected_code = 5'b11111;
            other_code = 5'b11111;
            tie = 1'b0;
        end else begin
            distance_fifth = (counts[4] > HALF) ? counts[4] - HALF : HALF - counts[4];
            distance_sixth = (counts[5] > HALF) ? counts[5] - HALF : HALF - counts[5];
            tie = distance_fifth == distance_sixth;
            expected_code = (distance_sixth < distance_fifth) ? codes[5] : codes[4];
            other_code = (distance_sixth < distance_fifth) ? codes[4] : codes[5];
        end
    endtask

    task automatic conversion_clock();
        if (seen_cal !== 1'b0) clock_wrong(CAL_WRONG, $sformatf("cal %b while converting", seen_cal));
        if (seen_trim !== held_trim)
            clock_wrong(TRIM_WRONG, $sformatf("trim %b while converting with %b", seen_trim, held_trim));
        if (pending) begin
            if (seen_valid !== 1'b1) clock_wrong(VALID_WRONG, "no valid after a conversion");
            if (seen_data !== pending_data || seen_over !== pending_over)
                clock_wrong(DATA_WRONG, $sformatf("data %0d overrange %b where %0d ones were counted",
                                                  seen_data, seen_over, conversion_ones[reported]));
            reported_data[reported] = seen_data;
            reported_over[reported] = seen_over;
            reported++;
            held_data = seen_data;
            held_over = seen_over;
            pending = 1'b0;
            reporting = 1'b1;
        end else begin
            if (seen_valid !== 1'b0) clock_wrong(VALID_WRONG, "valid without a finished conversion");
            if (seen_data !== held_data || seen_over !== held_over)
                clock_wrong(DATA_WRONG, "data or overrange changed without valid");
        end
        if (reporting && seen_busy !== 1'b0) clock_wrong(BUSY_WRONG, "busy high after the first conversion");
    endtask

    // 1024 clocks a window, after 32 discarded clocks at the start and after a window over range.
    // A window that starts before the bit has changed since such a wait began starts again after the
    // bit's first change. waited clocks of the first wait have passed already, and a step offset
    // counts from the first clock after the conversion before.
    task automatic convert(input int number, input int waited);
        int count;
        int clocks;
        int settle;
        int wait_start;
        logic changed;
        logic previous;
        if (conversions + number > MAX_CONVERSIONS) $fatal(1, "ctrl_tb: more than %0d conversions", MAX_CONVERSIONS);
        settle = DISCARD_CLOCKS - waited;
        clocks = waited;
        changed = 1'b0;
        previous = seen_bit;
        repeat (number) begin
            wait_start = clock_count + 1 - clocks;
            if (conversions == step_conversion) step_clock = wait_start + step_offset;
            repeat (settle) begin
                tick();
                conversion_clock();
                if (clocks > 0 && seen_bit !== previous) changed = 1'b1;
                previous = seen_bit;
                clocks++;
            end
            count = 0;
            clocks = 0;
            conversion_first[conversions] = clock_count + 1;
            while (clocks < CONV_CLOCKS) begin
                tick();
                conversion_clock();
                if (!changed && seen_bit !== previous) begin
                    changed = 1'b1;
                    count = 0;
                    clocks = 0;
                    conversion_first[conversions] = clock_count + 1;
                end else begin
                    count += seen_bit;
                    clocks++;
                end
                previous = seen_bit;
            end
            conversion_wait[conversions] = conversion_first[conversions] - wait_start;
            conversion_last[conversions] = clock_count;
            conversion_ones[conversions] = count;
            conversions++;
            pending = 1'b1;
            pending_data = (count > 1023) ? 10'd1023 : count[9:0];
            pending_over = count == 0 || count == CONV_CLOCKS;
            settle = pending_over ? DISCARD_CLOCKS : 0;
            clocks = 0;
            if (pending_over) changed = 1'b0;
        end
        tick();
        conversion_clock();
    endtask

    task automatic finish_search();
        tick();
        chosen = seen_trim;
        if (tie)
            expect_true(chosen === codes[4] || chosen === codes[5],
                        $sformatf("search ended at %b, counts %0d at %b and %0d at %b tie", chosen,
                                  counts[4], codes[4], counts[5], codes[5]));
        else
            expect_true(chosen === expected_code,
                        $sformatf("search ended at %b where its counts give %b", chosen, expected_code));
        held_trim = chosen;
        conversion_clock();
    endtask

    task automatic calibrated_run(input int number);
        release_reset();
        first_clock();
        calibrate();
        finish_search();
        convert(number, 1);
    endtask

    task automatic uncalibrated_run(input int number);
        release_reset();
        first_clock();
        convert(number, 0);
    endtask

    // judgements after a run
    task automatic judge_search();
        real residual [32];
        real excess;
        real tolerance;
        real level;
        int best;
        int wrong;
        string first;
        if ($isunknown(chosen)) begin
            miss("search ended at an unknown code");
            return;
        end
        for (int code = 0; code < 32; code++) residual[code] = search_residual(code);
        best = 0;
        for (int code = 1; code < 32; code++)
            if (magnitude(residual[code]) < magnitude(residual[best])) best = code;

        // each count lies within one count of N (0.5 + r). The rounding step compares two counts as
        // integers, so the code it keeps is within one count of the other, or two when their
        // distances from half tie.
        tolerance = tie ? 2.0 : 1.0;
        tolerance += count_tolerance(CAL_CLOCKS, 0.5 + magnitude(residual[chosen])) - 1.0;
        tolerance += count_tolerance(CAL_CLOCKS, 0.5 + magnitude(residual[other_code])) - 1.0;
        excess = CAL_CLOCKS * (magnitude(residual[chosen]) - magnitude(residual[best]));
        case_note = $sformatf(", code %b at %.3f mV, best %b at %.3f mV", chosen, 1e3 * OFFSET_VOLTS * residual[chosen],
                              best[4:0], 1e3 * OFFSET_VOLTS * residual[best]);
        expect_true(excess < tolerance,
                    $sformatf("code %b leaves %.3f mV and the best code %b %.3f mV, %.2f counts apart, over %.2f",
                              chosen, 1e3 * OFFSET_VOLTS * residual[chosen], best[4:0],
                              1e3 * OFFSET_VOLTS * residual[best], excess, tolerance));

        wrong = 0;
        for (int step = 0; step < steps; step++) begin
            level = 0.5 + residual[codes[step]];
            if (magnitude(counts[step] - CAL_CLOCKS * level) > count_tolerance(CAL_CLOCKS, level)) begin
                if (wrong == 0)
                    first = $sformatf("step %0d at %b counted %0d against %.2f", step + 1, codes[step], counts[step],
                                      CAL_CLOCKS * level);
                wrong++;
            end
        end
        expect_true(wrong == 0, $sformatf("%0d step counts off the model, first %s", wrong, first));
    endtask

    task automatic judge_conversions(input real level, input int first_index);
        real mean;
        real tolerance;
        int wrong;
        string first;
        wrong = 0;
        mean = conversion_mean(level, held_trim);
        tolerance = count_tolerance(CONV_CLOCKS, mean / CONV_CLOCKS);
        for (int index = first_index; index < reported; index++) begin
            if (magnitude(reported_data[index] - mean) > tolerance || reported_over[index] !== 1'b0) begin
                if (wrong == 0)
                    first = $sformatf("conversion %0d read %0d overrange %b", index + 1, reported_data[index],
                                      reported_over[index]);
                wrong++;
            end
        end
        expect_true(reported > first_index, "no conversion reported");
        expect_true(wrong == 0, $sformatf("%0d conversions away from %.2f +- %.2f at x %.4f, first %s", wrong,
                                          mean, tolerance, level, first));
    endtask

    task automatic judge_over_range(input real level, input int last_index);
        int wrong;
        logic [9:0] full;
        full = (level > 1.0) ? 10'd1023 : 10'd0;
        wrong = 0;
        for (int index = 0; index <= last_index && index < reported; index++)
            if (reported_data[index] !== full || reported_over[index] !== 1'b1) wrong++;
        expect_true(reported > last_index, "too few conversions reported");
        expect_true(wrong == 0, $sformatf("%0d over-range conversions at x %.2f not flagged with data %0d",
                                          wrong, level, full));
    endtask

    // cases
    task automatic offset_case(input string setting, input real vos, input int end_code, input real level);
        begin_case($sformatf("%s offset %+.2f mV", setting, 1e3 * vos));
        x = level;
        cal_en = 1'b1;
        assert_reset(4);
        calibrated_run(3);
        judge_search();
        if (end_code >= 0)
            expect_true(chosen === end_code[4:0], $sformatf("code %b where it must saturate at %b", chosen,
                                                            end_code[4:0]));
        judge_conversions(level, 0);
        end_case();
    endtask

    task automatic edge_case(input int step, input int edge_code, input int edge_counts);
        begin_case($sformatf("edge step %0d code %b count %0d", step + 1, edge_code[4:0], HALF + edge_counts));
        exact_model();
        edge_table(edge_code, edge_counts);
        x = 0.5;
        cal_en = 1'b1;
        assert_reset(4);
        calibrated_run(2);
        expect_true(steps > step && codes[step] === edge_code[4:0] && counts[step] == HALF + edge_counts,
                    $sformatf("edge not placed: step %0d measured %b and counted %0d", step + 1, codes[step],
                              counts[step]));
        judge_search();
        judge_conversions(0.5, 0);
        end_case();
    endtask

    task automatic pair_case(input int low_code, input int low_counts, input int high_counts);
        begin_case($sformatf("rounding codes %b and %b counts %0d and %0d", low_code[4:0], low_code[4:0] + 5'd1,
                             HALF + low_counts, HALF + high_counts));
        exact_model();
        pair_table(low_code, low_counts, high_counts);
        x = 0.5;
        cal_en = 1'b1;
        assert_reset(4);
        calibrated_run(2);
        expect_true(steps == 6 && counts[4] + counts[5] == 2 * HALF + low_counts + high_counts,
                    $sformatf("pair not placed: %0d steps, counts %0d and %0d", steps, counts[4], counts[5]));
        judge_search();
        judge_conversions(0.5, 0);
        end_case();
    endtask

    task automatic cal_en_low_case(input real vos, input int raise_clock);
        if (raise_clock < 0) begin_case($sformatf("cal_en low offset %+.2f mV", 1e3 * vos));
        else begin_case($sformatf("cal_en raised at clock %0d", raise_clock));
        typical_model();
        linear_table(vos);
        x = PLUS_0V3;
        cal_en = 1'b0;
        assert_reset(4);
        cal_en_clock = raise_clock;
        uncalibrated_run(3);
        judge_conversions(PLUS_0V3, 0);
        end_case();
    endtask

    logic [4:0] normal_code;
    int normal_counts [6];

    // at -3.0 mV codes 10100 and 10101 count 0.4 below and 2.85 above half, and the other codes
    // lie further off, so no decision can turn on the integrator state
    task automatic over_range_case(input string name, input real reset_level, input real run_level);
        begin_case(name);
        lossless_model();
        linear_table(-3.0e-3);
        x = reset_level;
        cal_en = 1'b1;
        assert_reset(200);
        if (reset_level < 0.0 || reset_level > 1.0)
            expect_true(magnitude(model.v) == model.swing,
                        $sformatf("integrator at %.4f, not clipped before release", model.v));
        release_reset();
        x = run_level;
        first_clock();
        calibrate();
        finish_search();
        convert(3, 1);
        judge_search();
        if (run_level < 0.0 || run_level > 1.0) judge_over_range(run_level, 2);
        else judge_conversions(run_level, 0);
        if (reset_level >= 0.0 && reset_level <= 1.0) begin
            normal_code = chosen;
            for (int step = 0; step < 6; step++) normal_counts[step] = counts[step];
        end else begin
            expect_true(chosen === normal_code, $sformatf("code %b where a normal input gave %b", chosen, normal_code));
            for (int step = 0; step < steps; step++)
                expect_true(magnitude(counts[step] - normal_counts[step]) <= 1,
                            $sformatf("step %0d counted %0d where a normal input gave %0d", step + 1, counts[step],
                                      normal_counts[step]));
        end
        end_case();
    endtask

    task automatic step_case(input real over, input int conversion, input int offset, input real level);
        int last_over;
        int settled;
        begin_case($sformatf("step from x %.2f to x %.4f at clock %0d after conversion %0d", over, level, offset,
                             conversion));
        typical_model();
        linear_table(0.357e-3);
        x = over;
        cal_en = 1'b1;
        assert_reset(4);
        step_conversion = conversion;
        step_offset = offset;
        step_x = level;
        calibrated_run(8);
        judge_search();

        // over range before the step, and read correctly in every window that starts after it
        last_over = -1;
        settled = 0;
        for (int index = 0; index < conversions; index++) begin
            if (conversion_last[index] <= step_clock) last_over = index;
            if (conversion_first[index] > step_clock) begin
                if (settled == 0) begin
                    judge_conversions(level, index);
                    if (index < reported)
                        case_note = {case_note, $sformatf(", first conversion after the step read %0d against %.2f",
                                                          reported_data[index], conversion_mean(level, held_trim))};
                end
                settled++;
            end
        end
        judge_over_range(over, last_over);
        expect_true(settled >= 4, $sformatf("only %0d settled conversions", settled));
        end_case();
    endtask

    // the clock stopped with the bit held, so the integrator sits clipped on the side that the held
    // bit drives it to, and the first decision changes the bit
    task automatic clipped_start_case(input real level, input int side);
        string side_name;
        side_name = (side > 0) ? "high" : "low";
        begin_case($sformatf("integrator clipped %s at release with cal_en low, x %.4f", side_name, level));
        typical_model();
        linear_table(0.357e-3);
        x = level;
        cal_en = 1'b0;
        assert_reset(4);
        model.v = side * model.swing;
        model.bit_out = side < 0;
        uncalibrated_run(3);
        judge_conversions(level, 0);
        case_note = {case_note, $sformatf(", first count after %0d clocks", conversion_wait[0])};
        end_case();
    endtask

    task automatic reset_calibration_case();
        begin_case("reset in step 3 of the search");
        lossless_model();
        linear_table(-3.1e-3);
        x = 0.5;
        cal_en = 1'b1;
        assert_reset(4);
        release_reset();
        repeat (1 + 2 * (DISCARD_CLOCKS + CAL_CLOCKS) + DISCARD_CLOCKS + 3000) tick();
        expect_true(cal === 1'b1 && trim !== TRIM_MID, $sformatf("search not under way: cal %b trim %b", cal, trim));
        assert_reset(5);
        calibrated_run(3);
        judge_search();
        judge_conversions(0.5, 0);
        end_case();
    endtask

    task automatic reset_conversion_case(input real level, input logic restart_cal_en);
        begin_case($sformatf("reset in conversion 3 at x %.2f, restart with cal_en %b", level, restart_cal_en));
        lossless_model();
        linear_table(4.4e-3);
        x = level;
        cal_en = 1'b1;
        assert_reset(4);
        calibrated_run(2);
        repeat (500) tick();
        expect_true(cal === 1'b0 && trim !== TRIM_MID && busy === 1'b0 && (data !== 10'd0 || level < 1.0),
                    $sformatf("not converting: cal %b trim %b busy %b data %0d", cal, trim, busy, data));
        assert_reset(5);
        x = PLUS_0V3;
        cal_en = restart_cal_en;
        if (restart_cal_en) begin
            calibrated_run(3);
            judge_search();
        end else begin
            uncalibrated_run(3);
        end
        judge_conversions(PLUS_0V3, 0);
        end_case();
    endtask

    task automatic lossless_case(input real vos, input int end_code, input real level);
        lossless_model();
        linear_table(vos);
        offset_case("lossless", vos, end_code, level);
    endtask

    // rst_n starts unknown, so that the first assertion is an edge
    initial begin

        // injected offsets across the trim range and beyond it
        lossless_case(-15.0e-3, 31, 0.5);
        lossless_case(-12.0e-3, 31, PLUS_0V3);
        lossless_case(-10.9e-3, -1, MINUS_0V45);
        lossless_case(-10.2e-3, -1, PLUS_0V8);
        lossless_case(-8.45e-3, -1, 0.5);
        lossless_case(-6.1e-3, -1, PLUS_0V3);
        lossless_case(-3.3e-3, -1, MINUS_0V45);
        lossless_case(-1.05e-3, -1, PLUS_0V8);
        lossless_case(-0.5e-3, -1, 0.5);
        lossless_case(-0.1e-3, -1, PLUS_0V3);
        lossless_case(0.0, -1, MINUS_0V45);
        lossless_case(0.25e-3, -1, PLUS_0V8);
        lossless_case(0.357e-3, -1, 0.5);
        lossless_case(0.8e-3, -1, PLUS_0V3);
        lossless_case(2.2e-3, -1, MINUS_0V45);
        lossless_case(4.7e-3, -1, PLUS_0V8);
        lossless_case(7.35e-3, -1, 0.5);
        lossless_case(9.9e-3, -1, PLUS_0V3);
        lossless_case(11.0e-3, -1, MINUS_0V45);
        lossless_case(11.6e-3, -1, PLUS_0V8);
        lossless_case(12.0e-3, 0, 0.5);
        lossless_case(15.0e-3, 0, PLUS_0V3);

        // bits of unequal weight, the second with the msb step cut to a quarter of an lsb
        lossless_model();
        weighted_table(-4.4e-3, 1.03, 0.98, 1.02, 0.99, 1.01);
        offset_case("weighted a", -4.4e-3, -1, 0.5);
        weighted_table(6.3e-3, 1.03, 0.98, 1.02, 0.99, 1.01);
        offset_case("weighted a", 6.3e-3, -1, PLUS_0V3);
        weighted_table(-0.2e-3, 0.97, 1.03, 0.98, 1.02, 0.96);
        offset_case("weighted b", -0.2e-3, -1, 0.5);
        weighted_table(0.5e-3, 0.97, 1.03, 0.98, 1.02, 0.96);
        offset_case("weighted b", 0.5e-3, -1, PLUS_0V8);

        // the typical model with its leak
        typical_model();
        linear_table(-7.3e-3);
        offset_case("typical", -7.3e-3, -1, PLUS_0V3);
        linear_table(-0.357e-3);
        offset_case("typical", -0.357e-3, -1, 0.5);
        linear_table(0.357e-3);
        offset_case("typical", 0.357e-3, -1, MINUS_0V45);
        linear_table(5.1e-3);
        offset_case("typical", 5.1e-3, -1, PLUS_0V8);

        // each step's count at 4095, 4096 and 4097, on each side of the search
        for (int edge_counts = -1; edge_counts <= 1; edge_counts++) begin
            edge_case(0, 16, edge_counts);
            edge_case(1, 8, edge_counts);
            edge_case(1, 24, edge_counts);
            edge_case(2, 12, edge_counts);
            edge_case(2, 20, edge_counts);
            edge_case(3, 6, edge_counts);
            edge_case(3, 26, edge_counts);
            edge_case(4, 1, edge_counts);
            edge_case(4, 9, edge_counts);
            edge_case(4, 23, edge_counts);
            edge_case(4, 31, edge_counts);
            edge_case(5, 0, edge_counts);
            edge_case(5, 4, edge_counts);
            edge_case(5, 10, edge_counts);
            edge_case(5, 22, edge_counts);
            edge_case(5, 28, edge_counts);
            edge_case(5, 30, edge_counts);
        end

        // rounding step at and next to a tie, the pair measured in both orders
        pair_case(9, -2, 2);
        pair_case(20, -2, 2);
        pair_case(9, -1, 1);
        pair_case(20, -1, 1);
        pair_case(9, -2, 1);
        pair_case(20, -2, 1);
        pair_case(9, -1, 2);
        pair_case(20, -1, 2);

        cal_en_low_case(2.0e-3, -1);
        cal_en_low_case(-9.0e-3, -1);
        cal_en_low_case(2.0e-3, 5);

        // over range while reset is released with cal_en high
        over_range_case("normal input before calibration", 0.5, 0.5);
        over_range_case("over range x 1.60 before calibration", 1.6, 1.6);
        over_range_case("over range x -0.60 before calibration", -0.6, -0.6);
        over_range_case("over range x 1.60 until release", 1.6, 0.5);

        // over range, then back in range in the wait before conversion 3 or in its window, which
        // starts 32 clocks after conversion 2; near full scale the integrator takes 220 clocks to
        // come back
        step_case(1.25, 2, 24, PLUS_0V6);
        step_case(1.25, 2, DISCARD_CLOCKS, PLUS_0V6);
        step_case(1.25, 2, DISCARD_CLOCKS + 500, PLUS_0V6);
        step_case(1.25, 2, DISCARD_CLOCKS + 1000, PLUS_0V6);
        step_case(-0.3, 2, DISCARD_CLOCKS + 500, PLUS_0V6);
        step_case(1.25, 2, 24, PLUS_0V85);
        step_case(1.25, 2, DISCARD_CLOCKS + 600, PLUS_0V85);
        step_case(1.25, 2, DISCARD_CLOCKS + 1000, PLUS_0V85);
        step_case(-0.3, 2, DISCARD_CLOCKS + 500, MINUS_0V85);

        // clipped at release on either side, as after power-up with the clock stopped
        clipped_start_case(PLUS_0V6, 1);
        clipped_start_case(PLUS_0V6, -1);
        clipped_start_case(0.5, 1);
        clipped_start_case(0.5, -1);
        clipped_start_case(MINUS_0V6, 1);
        clipped_start_case(MINUS_0V6, -1);
        clipped_start_case(PLUS_0V85, 1);
        clipped_start_case(PLUS_0V85, -1);
        clipped_start_case(MINUS_0V85, 1);
        clipped_start_case(MINUS_0V85, -1);

        reset_calibration_case();
        reset_conversion_case(PLUS_0V3, 1'b1);
        reset_conversion_case(1.25, 1'b0);

        $display("failures = %0d", failures);
        foreach (misses[index]) $display("%s", misses[index]);
        $finish(0);
    end

endmodule

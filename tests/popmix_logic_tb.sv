`timescale 1ns / 1ps

module popmix_logic_tb;

    localparam real PERIOD = 50.0;
    localparam int START_CLOCK = 3;
    localparam int HOLD_CLOCKS = 6;
    localparam int SEARCH_CLOCKS = 39;
    localparam int AFTER_DONE = 6;
    localparam logic [5:0] MID_CODE = 6'b100000;

    real        emf = 0.0;
    real        vout;
    real        vport;
    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       cal_en = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;

    // the threshold sweep drives the model's trim directly
    logic       sweeping = 1'b0;
    logic [5:0] sweep_code = 6'd0;
    logic [5:0] model_trim;

    assign model_trim = sweeping ? sweep_code : trim;

    popmix_model model (.emf, .trim(model_trim), .cmp_clk(clk), .cmp, .vout, .vport);
    popmix_cal cal (.clk, .rst_n, .cal_en, .cmp, .trim, .cal_done, .cal_sat);

    always #(PERIOD / 2) clk = ~clk;

    int  failures = 0;
    int  checks = 0;
    int  searches = 0;
    int  unknowns = 0;
    bit  watching = 1'b0;
    real cal_time = -1.0;

    // ota offset at which each code's output crosses the comparator threshold, the same in descending
    // order, and the mean step
    real threshold [64];
    real ordered [64];
    real step;
    real lowest_offset = 1e9;
    real highest_offset = -1e9;
    real closest = 1e9;

    // search under way
    logic [5:0] expect_decisions;
    logic [5:0] expect_code;
    logic       expect_sat;
    logic [5:0] seen_decisions;
    logic [5:0] before_trim;
    logic       before_done;
    logic       before_sat;
    int         abort_clock;
    real        launch_time;
    real        enable_rise;
    real        done_rise;
    string      slip [4];

    always @(posedge cal_done) done_rise = $realtime;

    // one call per output: Icarus can report a concatenation as unknown
    always @(negedge clk)
        if (watching) begin
            if ($isunknown(trim))
                unknown("trim", trim);
            if ($isunknown(cal_done))
                unknown("cal_done", cal_done);
            if ($isunknown(cal_sat))
                unknown("cal_sat", cal_sat);
        end

    task automatic unknown(input string name, input logic [5:0] value);
        unknowns++;
        failures++;
        if (unknowns <= 10)
            $display("FAIL at %t: %s is %b", $time, name, value);
    endtask

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    function automatic real magnitude(input real x);
        return x < 0.0 ? -x : x;
    endfunction

    // mean output at one code and offset
    task automatic measure(input logic [5:0] code, input real offset, input real settle, input real window,
                           output real mean);
        real sum = 0.0;
        int samples = 0;
        sweep_code = code;
        model.offset = offset;
        #(settle);
        repeat (int'(window / 2.0)) begin
            #2.0;
            sum += vout;
            samples++;
        end
        mean = sum / samples;
    endtask

    // thresholds from the model, coarse at zero offset and then again close to the crossing
    task automatic sweep_thresholds();
        real coarse [64];
        real mean;
        real gain = model.noise_gain;
        real level = model.cmp_offset;
        sweeping = 1'b1;
        for (int code = 0; code < 64; code++) begin
            measure(code, 0.0, 300.0, 200.0, mean);
            coarse[code] = (level - mean) / gain;
        end
        for (int code = 0; code < 64; code++) begin
            measure(code, coarse[code], 500.0, 500.0, mean);
            threshold[code] = coarse[code] + (level - mean) / gain;
        end
        sweeping = 1'b0;

        foreach (threshold[i])
            ordered[i] = threshold[i];
        for (int i = 1; i < 64; i++)
            for (int j = i; j > 0 && ordered[j] > ordered[j - 1]; j--) begin
                real swap = ordered[j];
                ordered[j] = ordered[j - 1];
                ordered[j - 1] = swap;
            end
        step = (ordered[0] - ordered[63]) / 63.0;
    endtask

    // offset midway between the n-th and next thresholds, code n where the trim is monotonic, or
    // steps beyond either end
    function automatic real placed(input int n);
        if (n < 0)
            return ordered[0] + (-n - 0.5) * step;
        if (n > 62)
            return ordered[63] - (n - 62.5) * step;
        return 0.5 * (ordered[n] + ordered[n + 1]);
    endfunction

    // decisions, code and saturation that the thresholds give; cmp high clears the bit
    task automatic reference(input real offset, output logic [5:0] decisions, output logic [5:0] code,
                             output real margin);
        logic [5:0] trial;
        code = 6'd0;
        margin = 1e9;
        for (int b = 5; b >= 0; b--) begin
            trial = code | (6'd1 << b);
            decisions[b] = offset > threshold[trial];
            if (magnitude(offset - threshold[trial]) / step < margin)
                margin = magnitude(offset - threshold[trial]) / step;
            if (!decisions[b])
                code = trial;
        end
    endtask

    // outputs after clock n of the search; after an abort the code of two clocks later stays
    task automatic expected(input int n, output logic [5:0] code, output logic done, output logic sat);
        int clock = n;
        int trial_bit;
        if (abort_clock > 0 && clock > abort_clock + 2)
            clock = abort_clock + 2;
        done = 1'b0;
        sat = 1'b0;
        if (clock < START_CLOCK) begin
            code = before_trim;
            done = before_done;
            sat = before_sat;
        end else if (clock >= SEARCH_CLOCKS) begin
            code = expect_code;
            done = 1'b1;
            sat = expect_sat;
        end else begin
            trial_bit = 5 - (clock - START_CLOCK) / HOLD_CLOCKS;
            code = 6'd0;
            for (int b = 5; b > trial_bit; b--)
                code[b] = !expect_decisions[b];
            code[trial_bit] = 1'b1;
        end
    endtask

    // slip kinds: before the start, during the trials, at the result, held after it
    function automatic int kind(input int n);
        if (n < START_CLOCK)
            return 0;
        if (abort_clock > 0)
            return n > abort_clock + 2 ? 3 : 1;
        if (n < SEARCH_CLOCKS)
            return 1;
        return n == SEARCH_CLOCKS ? 2 : 3;
    endfunction

    // offset set, idle clocks with cal_en low, then cal_en raised by a clock edge or a while after it
    task automatic launch(input real offset, input int idle, input int abort, input real phase = 0.0);
        real margin;
        model.offset = offset;
        reference(offset, expect_decisions, expect_code, margin);
        expect_sat = expect_decisions == 6'b000000 || expect_decisions == 6'b111111;
        check(margin > 0.25, $sformatf("offset %.4f mV only %.2f steps from a threshold: result undecided",
                                       1e3 * offset, margin));
        if (margin < closest)
            closest = margin;
        if (offset < lowest_offset)
            lowest_offset = offset;
        if (offset > highest_offset)
            highest_offset = offset;

        @(posedge clk);
        cal_en <= 1'b0;
        repeat (idle)
            @(posedge clk);
        before_trim = trim;
        before_done = cal_done;
        before_sat = cal_sat;
        launch_time = $realtime;
        done_rise = -1.0;
        if (phase > 0.0) begin
            #(phase);
            cal_en = 1'b1;
        end else begin
            cal_en <= 1'b1;
        end
        enable_rise = $realtime;
        abort_clock = abort;
        seen_decisions = 6'bxxxxxx;
        foreach (slip[k])
            slip[k] = "";
        searches++;
    endtask

    // clocks first to last of the search, the first slip of each kind kept
    task automatic follow(input int first, input int last);
        logic [5:0] code;
        logic done, sat;
        for (int n = first; n <= last; n++) begin
            @(posedge clk);
            if (n == abort_clock)
                cal_en <= 1'b0;
            if (n > START_CLOCK && n <= SEARCH_CLOCKS && (n - START_CLOCK) % HOLD_CLOCKS == 0)
                seen_decisions[6 - (n - START_CLOCK) / HOLD_CLOCKS] = cmp;
            #1;
            expected(n, code, done, sat);
            if ((trim !== code || cal_done !== done || cal_sat !== sat) && slip[kind(n)] == "")
                slip[kind(n)] = $sformatf("clock %0d: trim %b done %b sat %b, expected %b %b %b",
                                          n, trim, cal_done, cal_sat, code, done, sat);
        end
    endtask

    task automatic judge(input string label);
        check(slip[0] == "", {label, ": outputs kept through synchronisation, ", slip[0]});
        check(slip[1] == "", {label, ": mid-code first, six clocks a bit, MSB first, ", slip[1]});
        if (abort_clock > 0) begin
            check(slip[3] == "", {label, ": code held after cal_en fell, ", slip[3]});
            return;
        end

        check(slip[2] == "", {label, ": result at clock 39, ", slip[2]});
        check(slip[3] == "", {label, ": result held after cal_done, ", slip[3]});
        check(trim === expect_code, $sformatf("%s: offset %.4f mV gave code %0d, expected %0d",
                                              label, 1e3 * model.offset, trim, expect_code));
        check(seen_decisions === expect_decisions,
              $sformatf("%s: comparator decided %b, the model's thresholds give %b",
                        label, seen_decisions, expect_decisions));
        check(cal_sat === (seen_decisions == 6'b000000 || seen_decisions == 6'b111111),
              $sformatf("%s: cal_sat %b after decisions %b", label, cal_sat, seen_decisions));
        check(done_rise >= 0.0 && magnitude(done_rise - launch_time - SEARCH_CLOCKS * PERIOD) < 0.001,
              $sformatf("%s: cal_done rose %.1f ns after the clock that launched cal_en, expected %.1f ns",
                        label, done_rise < 0.0 ? -1.0 : done_rise - launch_time, SEARCH_CLOCKS * PERIOD));
        if (done_rise >= 0.0 && done_rise - enable_rise > cal_time)
            cal_time = done_rise - enable_rise;
    endtask

    task automatic search(input real offset, input int idle, input string label, input real phase = 0.0);
        launch(offset, idle, 0, phase);
        follow(1, SEARCH_CLOCKS + AFTER_DONE);
        judge(label);
    endtask

    task automatic check_idle(input int clocks, input string label);
        int wrong = 0;
        repeat (clocks) begin
            @(posedge clk);
            #1;
            if (trim !== MID_CODE || cal_done !== 1'b0 || cal_sat !== 1'b0)
                wrong++;
        end
        check(wrong == 0, $sformatf("%s: outputs left mid-code and idle on %0d of %0d clocks", label, wrong, clocks));
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with every input low
        #5;
        rst_n = 1'b0;
        #(3 * PERIOD);
        check(trim === MID_CODE && cal_done === 1'b0 && cal_sat === 1'b0, "outputs during reset");
        @(negedge clk);
        rst_n = 1'b1;
        watching = 1'b1;
        check_idle(10, "after reset");

        sweep_thresholds();
        if (!(step > 0.0)) begin
            check(1'b0, $sformatf("the model's output does not rise with the code: step %g V", step));
            $display("failures = %0d", failures);
            $display("popmix_logic_tb: no search run, the thresholds could not be placed");
            $finish;
        end

        // every code, and three codes beyond either end
        for (int n = -3; n <= 66; n++)
            search(placed(n), 6, $sformatf("code %0d", n));

        // far beyond the range
        search(placed(-64), 6, "far below code 0");
        search(placed(127), 6, "far above code 63");

        // cal_en low mid-search: the code holds, then a new search from mid-code
        launch(placed(45), 6, 17);
        follow(1, 17 + 60);
        judge("abort at clock 17");
        search(placed(20), 1, "after a long abort");

        launch(placed(12), 6, 30);
        follow(1, 34);
        judge("abort at clock 30");
        search(placed(51), 0, "raised again after an abort");

        // reset in the middle of a search
        launch(placed(40), 6, 0);
        follow(1, 22);
        check(slip[0] == "" && slip[1] == "", {"search before the reset, ", slip[0], slip[1]});
        #12;
        rst_n = 1'b0;
        #1;
        check(trim === MID_CODE && cal_done === 1'b0 && cal_sat === 1'b0, "asynchronous reset mid-search");
        cal_en = 1'b0;
        check_idle(3, "in reset");
        @(negedge clk);
        rst_n = 1'b1;
        check_idle(50, "after reset mid-search");
        search(placed(27), 6, "after reset");

        // back to back, cal_en low for two clocks, so cal_done drops at each restart
        search(placed(50), 1, "back to back 1");
        search(placed(9), 1, "back to back 2");
        search(placed(-1), 1, "back to back 3");
        search(placed(63), 1, "back to back 4");
        search(placed(33), 1, "back to back 5");

        // cal_en raised between clock edges
        search(placed(2), 6, "raised mid-cycle", 0.5 * PERIOD);
        search(placed(61), 6, "raised just before an edge", PERIOD - 1.0);

        $display("failures = %0d", failures);
        if (cal_time > 0.0)
            $display("cal_time_us = %.3f", cal_time * 1e-3);
        $display({"popmix_logic_tb: %0d checks, %0d failed, %0d searches, %0d unknown outputs, ",
                  "offsets %.3f to %.3f mV, none closer than %.2f steps to a threshold"},
                 checks, failures, searches, unknowns, 1e3 * lowest_offset, 1e3 * highest_offset, closest);
        $finish;
    end

endmodule

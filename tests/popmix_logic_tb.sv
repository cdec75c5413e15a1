`timescale 1ns / 1ps

module popmix_logic_tb;

    localparam real PERIOD = 50.0;
    localparam real SETTLE = 10.0;
    localparam int START_CLOCK = 3;
    localparam int REFRESH_CLOCKS = 16;
    localparam int FIRST_TRIAL = START_CLOCK + REFRESH_CLOCKS;
    localparam int HOLD_CLOCKS = 8;
    localparam int SEARCH_CLOCKS = FIRST_TRIAL + 6 * HOLD_CLOCKS;
    localparam int AFTER_DONE = 8;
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
    logic       cmp_clk;
    logic       trim_refresh;

    // the threshold sweep drives the model's trim directly
    logic       sweeping = 1'b0;
    logic [5:0] sweep_code = 6'd0;
    logic [5:0] model_trim;

    assign model_trim = sweeping ? sweep_code : trim;

    popmix_model model (.emf, .trim(model_trim), .cmp_clk, .cmp, .vout, .vport);
    popmix_cal cal (.clk, .rst_n, .cal_en, .cmp, .trim, .cal_done, .cal_sat, .cmp_clk, .trim_refresh);

    always #(PERIOD / 2) clk = ~clk;

    int  failures = 0;
    int  checks = 0;
    int  searches = 0;
    int  unknowns = 0;
    int  strobe_faults = 0;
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
            if ($isunknown(cmp_clk))
                unknown("cmp_clk", cmp_clk);
            if ($isunknown(trim_refresh))
                unknown("trim_refresh", trim_refresh);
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

    // strobe edges: each rise and fall follows the same edge of clk within SETTLE, every pulse lasts
    // half a period, and the strobe is low through every low half of clk. A reset may cut a pulse short.
    real strobe_rise = -1e9;

    function automatic real since_edge(input real shift);
        real t = $realtime - shift;
        return t - PERIOD * $floor(t / PERIOD);
    endfunction

    task automatic strobe_fault(input string what);
        strobe_faults++;
        failures++;
        if (strobe_faults <= 10)
            $display("FAIL at %t: cmp_clk %s", $time, what);
    endtask

    always @(posedge cmp_clk) begin
        strobe_rise = $realtime;
        if (watching && since_edge(PERIOD / 2) >= SETTLE)
            strobe_fault($sformatf("rose %.3f ns after the rising edge of clk", since_edge(PERIOD / 2)));
    end

    always @(negedge cmp_clk)
        if (watching && rst_n === 1'b1) begin
            if (since_edge(0.0) >= SETTLE)
                strobe_fault($sformatf("fell %.3f ns after the falling edge of clk", since_edge(0.0)));
            if (magnitude($realtime - strobe_rise - PERIOD / 2) > 0.5)
                strobe_fault($sformatf("pulse lasted %.3f ns", $realtime - strobe_rise));
        end

    always @(negedge clk)
        if (watching) begin
            #(SETTLE);
            if (cmp_clk !== 1'b0)
                strobe_fault("high while clk is low");
        end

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

    // outputs after clock n of the search; after an abort the state of two clocks later stays, with
    // the refresh and the strobe stopped
    task automatic expected(input int n, output logic [5:0] code, output logic done, output logic sat,
                            output logic refresh, output logic strobe);
        int clock = n;
        int trial_bit;
        bit stopped = abort_clock > 0 && n > abort_clock + 2;
        if (stopped)
            clock = abort_clock + 2;
        done = 1'b0;
        sat = 1'b0;
        refresh = !stopped && clock >= START_CLOCK && clock < FIRST_TRIAL;
        strobe = !stopped && clock >= START_CLOCK && clock <= SEARCH_CLOCKS;
        if (clock < START_CLOCK) begin
            code = before_trim;
            done = before_done;
            sat = before_sat;
        end else if (clock >= SEARCH_CLOCKS) begin
            code = expect_code;
            done = 1'b1;
            sat = expect_sat;
        end else if (clock < FIRST_TRIAL) begin
            code = MID_CODE;
        end else begin
            trial_bit = 5 - (clock - FIRST_TRIAL) / HOLD_CLOCKS;
            code = 6'd0;
            for (int b = 5; b > trial_bit; b--)
                code[b] = !expect_decisions[b];
            code[trial_bit] = 1'b1;
        end
    endtask

    // slip kinds: before the start, during the refresh and trials, at the result, held after it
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

    // clocks first to last of the search, the first slip of each kind kept. Outputs are read SETTLE after
    // each edge, so that a netlist with gate delays runs the same bench.
    task automatic follow(input int first, input int last);
        logic [5:0] code;
        logic done, sat, refresh, strobe;
        for (int n = first; n <= last; n++) begin
            @(posedge clk);
            if (n == abort_clock)
                cal_en <= 1'b0;
            if (n > FIRST_TRIAL && n <= SEARCH_CLOCKS && (n - FIRST_TRIAL) % HOLD_CLOCKS == 0)
                seen_decisions[6 - (n - FIRST_TRIAL) / HOLD_CLOCKS] = cmp;
            #(SETTLE);
            expected(n, code, done, sat, refresh, strobe);
            if ((trim !== code || cal_done !== done || cal_sat !== sat || trim_refresh !== refresh
                    || cmp_clk !== strobe) && slip[kind(n)] == "")
                slip[kind(n)] = $sformatf({"clock %0d: trim %b done %b sat %b refresh %b strobe %b, ",
                                           "expected %b %b %b %b %b"}, n, trim, cal_done, cal_sat,
                                          trim_refresh, cmp_clk, code, done, sat, refresh, strobe);
        end
    endtask

    task automatic judge(input string label);
        real lag = done_rise - launch_time - SEARCH_CLOCKS * PERIOD;
        check(slip[0] == "", {label, ": outputs kept through synchronisation, ", slip[0]});
        check(slip[1] == "", {label, ": refresh at mid-code, eight clocks a bit, MSB first, ", slip[1]});
        if (abort_clock > 0) begin
            check(slip[3] == "", {label, ": code held and strobe stopped after cal_en fell, ", slip[3]});
            return;
        end

        check(slip[2] == "", $sformatf("%s: result at clock %0d, %s", label, SEARCH_CLOCKS, slip[2]));
        check(slip[3] == "", {label, ": result held and strobe stopped after cal_done, ", slip[3]});
        check(trim === expect_code, $sformatf("%s: offset %.4f mV gave code %0d, expected %0d",
                                              label, 1e3 * model.offset, trim, expect_code));
        check(seen_decisions === expect_decisions,
              $sformatf("%s: comparator decided %b, the model's thresholds give %b",
                        label, seen_decisions, expect_decisions));
        check(cal_sat === (seen_decisions == 6'b000000 || seen_decisions == 6'b111111),
              $sformatf("%s: cal_sat %b after decisions %b", label, cal_sat, seen_decisions));
        check(done_rise >= 0.0 && lag >= 0.0 && lag < SETTLE,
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

    task automatic abort_search(input real offset, input int abort, input int last, input string label);
        launch(offset, 6, abort);
        follow(1, last);
        judge(label);
    endtask

    task automatic check_idle(input int clocks, input string label);
        int wrong = 0;
        repeat (clocks) begin
            @(posedge clk);
            #(SETTLE);
            if (trim !== MID_CODE || cal_done !== 1'b0 || cal_sat !== 1'b0 || trim_refresh !== 1'b0
                    || cmp_clk !== 1'b0)
                wrong++;
        end
        check(wrong == 0, $sformatf("%s: outputs left mid-code and idle, strobe low, on %0d of %0d clocks",
                                    label, wrong, clocks));
    endtask

    // reset while clk is high, some clocks into the search; the strobe must fall at once
    task automatic reset_during(input real offset, input int clocks, input string label);
        launch(offset, 6, 0);
        follow(1, clocks);
        check(slip[0] == "" && slip[1] == "", {label, ": search before the reset, ", slip[0], slip[1]});
        #1;
        rst_n = 1'b0;
        #(SETTLE);
        check(clk === 1'b1 && trim === MID_CODE && cal_done === 1'b0 && cal_sat === 1'b0
              && trim_refresh === 1'b0 && cmp_clk === 1'b0,
              $sformatf("%s: asynchronous reset gave trim %b done %b sat %b refresh %b strobe %b", label,
                        trim, cal_done, cal_sat, trim_refresh, cmp_clk));
        cal_en = 1'b0;
        check_idle(3, {label, ", in reset"});
        @(negedge clk);
        rst_n = 1'b1;
        check_idle(50, {label, ", after the release"});
    endtask

    int  edges [3] = '{16, 32, 48};

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // reset with every input low
        #5;
        rst_n = 1'b0;
        #(3 * PERIOD);
        check(trim === MID_CODE && cal_done === 1'b0 && cal_sat === 1'b0 && trim_refresh === 1'b0
              && cmp_clk === 1'b0, "outputs during reset");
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

        // 0.3 steps either side of the thresholds that follow the largest trim steps, reached from
        // code 0, from code 63 and from the same result
        foreach (edges[i])
            for (int side = -1; side <= 1; side += 2) begin
                real offset;
                string label;
                offset = threshold[edges[i]] + side * 0.3 * step;
                label = $sformatf("%+.1f steps from the threshold of code %0d", side * 0.3, edges[i]);
                search(placed(0), 1, "code 0 before a threshold case");
                search(offset, 1, {label, ", from code 0"});
                search(placed(63), 1, "code 63 before a threshold case");
                search(offset, 1, {label, ", from code 63"});
                search(offset, 1, {label, ", repeated"});
            end

        // every code, and three codes beyond either end
        for (int n = -3; n <= 66; n++)
            search(placed(n), 6, $sformatf("code %0d", n));

        // far beyond the range
        search(placed(-64), 6, "far below code 0");
        search(placed(127), 6, "far above code 63");

        // cal_en low mid-search: the code holds and the strobe stops, then a new search from mid-code.
        // An abort takes effect two clocks after cal_en falls. The second and fourth ones take effect
        // as a bit is decided, so the held code must carry that decision; an enable taken a stage early
        // in the synchroniser drops it.
        abort_search(placed(45), START_CLOCK + 2, SEARCH_CLOCKS + 10, "abort during the refresh");
        search(placed(20), 1, "after an abort during the refresh");
        abort_search(placed(45), FIRST_TRIAL + HOLD_CLOCKS - 2, SEARCH_CLOCKS + 20,
                     "abort as the MSB is decided");
        search(placed(20), 1, "after a long abort");
        abort_search(placed(12), FIRST_TRIAL + 2 * HOLD_CLOCKS + 3, FIRST_TRIAL + 2 * HOLD_CLOCKS + 13,
                     "abort between decisions");
        search(placed(51), 0, "raised again after an abort");
        abort_search(placed(37), FIRST_TRIAL + 5 * HOLD_CLOCKS - 2, SEARCH_CLOCKS + 10,
                     "abort as bit 1 is decided");
        search(placed(5), 6, "after an abort late in the search");

        // reset in the refresh and later in the search
        reset_during(placed(40), START_CLOCK + 3, "reset during the refresh");
        search(placed(27), 6, "after a reset during the refresh");
        reset_during(placed(40), FIRST_TRIAL + 2 * HOLD_CLOCKS + 3, "reset mid-search");
        search(placed(27), 6, "after a reset mid-search");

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
                  "%0d strobe faults, offsets %.3f to %.3f mV, none closer than %.2f steps to a threshold"},
                 checks, failures, searches, unknowns, strobe_faults, 1e3 * lowest_offset,
                 1e3 * highest_offset, closest);
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module popmix_cal_tb;

    localparam real PERIOD = 50.0;
    localparam real STEP_MV = 0.29;
    localparam real TAU_NS = 48.0;
    localparam real CMP_OFFSET_MV = 0.8;
    localparam int SEARCH_CLOCKS = 39;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;

    real offset_mv = 0.0;
    real vout_mv = 0.0;
    int  failures = 0;
    int  checks = 0;
    int  unknowns = 0;
    bit  watch_unknowns = 1'b0;
    int  clocks_to_done = -1;

    popmix_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // baseband settling and comparator
    always #1 vout_mv = vout_mv + (offset_mv + STEP_MV * (real'(trim) - 32.0) - vout_mv) * (1.0 - $exp(-1.0 / TAU_NS));

    always @(posedge clk) cmp <= #2 (vout_mv > CMP_OFFSET_MV);

    // one call per signal because Icarus reports a concatenation as unknown
    always @(posedge clk)
        if (watch_unknowns && ($isunknown(trim) || $isunknown(cal_done) || $isunknown(cal_sat))) begin
            unknowns++;
            $display("unknown output at %t: trim %b done %b sat %b", $time, trim, cal_done, cal_sat);
        end

    task automatic check(input bit condition, input string what);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s", $time, what);
        end
    endtask

    // code that a correct search must find for an offset placed half a step from a threshold
    function automatic int expected_code(input real offset);
        real position;
        position = 32.0 + (CMP_OFFSET_MV - offset) / STEP_MV;
        if (position < 0.0)
            return 0;
        if (position > 63.0)
            return 63;
        return $floor(position);
    endfunction

    task automatic enable_between_edges();
        @(negedge clk);
        cal_en = 1'b1;
    endtask

    task automatic run_search(input real offset, input string label);
        int code;
        offset_mv = offset;
        repeat (20) @(posedge clk);
        enable_between_edges();
        clocks_to_done = 0;
        do begin
            @(posedge clk);
            #1;
            clocks_to_done++;
            if (clocks_to_done == 3)
                check(!cal_done && trim == 6'b100000, {label, ": search starts from mid-code"});
        end while (!(clocks_to_done > 3 && cal_done) && clocks_to_done < 200);
        code = expected_code(offset);
        check(clocks_to_done == SEARCH_CLOCKS,
              $sformatf("%s: done after %0d clocks, expected %0d", label, clocks_to_done, SEARCH_CLOCKS));
        check(trim == code, $sformatf("%s: offset %.3f mV gave code %0d, expected %0d", label, offset, trim, code));
        check(cal_sat == (code == 0 || code == 63),
              $sformatf("%s: cal_sat %b at code %0d", label, cal_sat, trim));
        repeat (10) @(posedge clk);
        #1;
        check(cal_done && trim == code, {label, ": result held after done"});
        @(negedge clk);
        cal_en = 1'b0;
    endtask

    initial begin
        int held;
        int n;

        $timeformat(-9, 0, " ns", 0);

        // reset with every input low
        #(3 * PERIOD + 7);
        check(trim == 6'b100000 && !cal_done && !cal_sat, "outputs during reset");
        watch_unknowns = 1'b1;
        rst_n = 1'b1;

        // every code and beyond both ends
        for (n = -3; n <= 66; n++)
            run_search(CMP_OFFSET_MV - (real'(n) + 0.5 - 32.0) * STEP_MV, $sformatf("sweep %0d", n));

        // far beyond the range
        run_search(40.0, "high offset");
        run_search(-40.0, "low offset");

        // abort on cal_en falling
        offset_mv = 3.1;
        enable_between_edges();
        repeat (17) @(posedge clk);
        @(negedge clk);
        cal_en = 1'b0;
        repeat (3) @(posedge clk);
        #1;
        held = trim;
        repeat (60) begin
            @(posedge clk);
            #1;
            check(trim == held && !cal_done && !cal_sat, "abort holds the code");
        end

        // re-run after an abort
        run_search(-2.05, "after abort");

        // reset in the middle of a search
        offset_mv = -1.7;
        enable_between_edges();
        repeat (22) @(posedge clk);
        #13;
        rst_n = 1'b0;
        #1;
        check(trim == 6'b100000 && !cal_done && !cal_sat, "asynchronous reset mid-search");
        cal_en = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (50) begin
            @(posedge clk);
            #1;
            check(trim == 6'b100000 && !cal_done, "idle after reset");
        end

        // re-run after reset and back to back
        run_search(1.234, "after reset");
        run_search(-5.5, "back to back");

        // cal_done drops when a new search starts
        enable_between_edges();
        repeat (2) @(posedge clk);
        #1;
        check(cal_done, "done kept through synchronisation");
        @(posedge clk);
        #1;
        check(!cal_done && trim == 6'b100000, "done cleared at restart");
        cal_en = 1'b0;

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknowns);
        $display("cal_time_us = %.3f", clocks_to_done * PERIOD / 1000.0);
        if (failures != 0 || unknowns != 0)
            $fatal(1, "popmix_cal_tb: %0d of %0d checks failed, %0d unknown outputs", failures, checks, unknowns);
        $display("popmix_cal_tb: %0d checks passed", checks);
        $finish;
    end

endmodule

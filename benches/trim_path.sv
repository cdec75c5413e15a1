`timescale 1ns / 1ps

module trim_path;

    localparam real PERIOD = 50.0;

    real vout_mid_mv;
    real step_mv;
    real cmp_offset_mv;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cal_en = 1'b0;
    logic       cmp = 1'b0;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;
    int         clocks;

    popmix_cal cal (.*);

    always #(PERIOD / 2) clk = ~clk;

    // differential output for the code held over the last clock, compared on the rising edge
    always @(posedge clk)
        cmp <= #1 (vout_mid_mv + step_mv * (real'(trim) - 32.0) > cmp_offset_mv);

    initial begin
        if (!$value$plusargs("vout_mid_mv=%f", vout_mid_mv) ||
            !$value$plusargs("step_mv=%f", step_mv) ||
            !$value$plusargs("cmp_offset_mv=%f", cmp_offset_mv))
            $fatal(1, "trim_path needs +vout_mid_mv, +step_mv and +cmp_offset_mv");

        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        cal_en = 1'b1;

        clocks = 0;
        do begin
            @(posedge clk);
            #2;
            clocks++;
        end while (!cal_done && clocks < 100);
        if (!cal_done)
            $fatal(1, "trim_path: cal_done did not rise within %0d clocks", clocks);

        $display("code = %0d", trim);
        $display("cal_sat = %0d", cal_sat);
        $display("cal_clocks = %0d", clocks);
        $finish;
    end

endmodule

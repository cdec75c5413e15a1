`timescale 1ns / 1ps

module gates_sim_tb;

    localparam real SECOND_SEARCH = 5200.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'b0;
    logic       cmp;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;
    logic       cmp_clk;
    logic       trim_refresh;

    int  target = 37;
    int  dones = 0;
    int  strobes [2] = '{0, 0};
    real done_ns [2];
    real refresh_rise_ns [2];
    real refresh_fall_ns [2];
    real strobe_first_ns [2] = '{-1.0, -1.0};
    int  code [2];
    int  sat [2];

    popmix_cal dut (.*);

    assign cmp = int'(trim) > target;

    // the deck's stimulus
    initial begin
        #25;
        forever begin
            clk = 1'b1;
            #25;
            clk = 1'b0;
            #25;
        end
    end

    // an edge into reset, which the deck's flops need not see because they start at zero
    initial begin
        #1 rst_n = 1'b0;
        #209 rst_n = 1'b1;
        #300 cal_en = 1'b1;
        #4500 cal_en = 1'b0;
        #190 target = -1;
        #310 cal_en = 1'b1;
    end

    function automatic int search();
        return $realtime < SECOND_SEARCH ? 0 : 1;
    endfunction

    always @(posedge cal_done) begin
        if (dones < 2)
            done_ns[dones] = $realtime;
        dones++;
    end

    always @(posedge trim_refresh) refresh_rise_ns[search()] = $realtime;
    always @(negedge trim_refresh) refresh_fall_ns[search()] = $realtime;

    always @(posedge cmp_clk) begin
        if (cmp_clk !== 1'b1)
            $display("cmp_clk went to %b at %.3f ns", cmp_clk, $realtime);
        if (strobe_first_ns[search()] < 0.0)
            strobe_first_ns[search()] = $realtime;
        strobes[search()]++;
    end

    initial begin
        #4900;
        code[0] = trim;
        sat[0] = cal_sat;
        #5500;
        code[1] = trim;
        sat[1] = cal_sat;
        #100;
        for (int index = 0; index < 2; index++) begin
            $display("done%0d_ns = %.3f", index + 1, done_ns[index]);
            $display("code%0d = %0d", index + 1, code[index]);
            $display("sat%0d = %0d", index + 1, sat[index]);
            $display("refresh%0d_rise_ns = %.3f", index + 1, refresh_rise_ns[index]);
            $display("refresh%0d_fall_ns = %.3f", index + 1, refresh_fall_ns[index]);
            $display("strobe%0d_first_ns = %.3f", index + 1, strobe_first_ns[index]);
            $display("strobes%0d = %0d", index + 1, strobes[index]);
        end
        $finish;
    end

endmodule

`timescale 1ns / 1ps

module popmix_cal_reset_tb;

    localparam real PERIOD = 50.0;
    localparam real SETTLE = 10.0;
    localparam int ROUNDS = 12;
    localparam int CLOCKS_AFTER = 80;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       cal_en = 1'bx;
    logic       cmp = 1'bx;
    logic [5:0] trim;
    logic       cal_done;
    logic       cal_sat;
    logic       cmp_clk;
    logic       trim_refresh;

    int seed = 20240;
    int unknowns = 0;
    int samples = 0;
    bit watching = 1'b0;

    popmix_cal dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // each output on its own: Icarus can report a concatenation as unknown
    task automatic sample(input string where);
        samples++;
        if ($isunknown(trim))
            unknown("trim", trim, where);
        if ($isunknown(cal_done))
            unknown("cal_done", cal_done, where);
        if ($isunknown(cal_sat))
            unknown("cal_sat", cal_sat, where);
        if ($isunknown(cmp_clk))
            unknown("cmp_clk", cmp_clk, where);
        if ($isunknown(trim_refresh))
            unknown("trim_refresh", trim_refresh, where);
    endtask

    task automatic unknown(input string name, input logic [5:0] value, input string where);
        unknowns++;
        if (unknowns <= 20)
            $display("unknown output at %t, %s: %s is %b", $time, where, name, value);
    endtask

    always @(posedge clk or negedge clk)
        if (watching) begin
            #(SETTLE);
            sample("clocked");
        end

    // 0, 1, x or z
    function automatic logic any_level(input int draw);
        case (draw & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    initial begin
        $timeformat(-9, 1, " ns", 0);

        for (int round = 0; round < ROUNDS; round++) begin
            // inputs unknown or random, reset too; the first round keeps all of them unknown, because
            // a random cal_en before any reset starts a search that hides a flop left out of the reset
            watching = 1'b0;
            repeat (5 + $urandom(seed) % 20) begin
                #($urandom(seed) % 50 + 1);
                rst_n = round == 0 ? 1'bx : any_level($urandom(seed));
                cal_en = round == 0 ? 1'bx : any_level($urandom(seed));
                cmp = round == 0 ? 1'bx : any_level($urandom(seed));
            end

            // asynchronous assertion at a random phase, inputs still wild. The first round asserts it
            // early in a high half of clk, where a strobe enable left out of the reset shows.
            if (round == 0) begin
                @(posedge clk);
                #1;
            end else begin
                #($urandom(seed) % 50 + 1);
            end
            rst_n = 1'b0;
            #(SETTLE);
            watching = 1'b1;
            sample("at assertion");
            repeat (2 + $urandom(seed) % 6) begin
                #($urandom(seed) % 50 + 1);
                cal_en = any_level($urandom(seed));
                cmp = any_level($urandom(seed));
            end

            // release at a random phase, inputs known from then on
            cal_en = $urandom(seed) % 2;
            cmp = $urandom(seed) % 2;
            #($urandom(seed) % 50 + 1);
            rst_n = 1'b1;
            repeat (CLOCKS_AFTER) begin
                @(posedge clk);
                #($urandom(seed) % 40 + 5);
                cmp = $urandom(seed) % 2;
                if ($urandom(seed) % 16 == 0)
                    cal_en = ~cal_en;
            end
        end

        $display("unknown_outputs = %0d", unknowns);
        $display("popmix_cal_reset_tb: %0d rounds, %0d samples of each output, %0d unknown",
                 ROUNDS, samples, unknowns);
        $finish;
    end

endmodule

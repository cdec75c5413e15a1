`timescale 1ns / 1ps

module popmix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat,
    output logic       cmp_clk,
    output logic       trim_refresh
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam logic [3:0] LAST_REFRESH = 4'd15;
    localparam logic [3:0] LAST_HOLD = 4'd7;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] enable_sync;
    logic       enable;
    logic       start;
    logic       busy;
    logic [5:0] trial;
    logic [3:0] hold_count;
    logic       first_decision;
    logic       mixed;
    logic       agrees;
    logic       strobe_enable;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // enable synchroniser and edge
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            enable_sync <= 3'b000;
        else
            enable_sync <= {enable_sync[1:0], cal_en};

    assign enable = enable_sync[1];
    assign start  = enable_sync[1] & ~enable_sync[2];

    // decision against the first one
    assign agrees = (trial == MID_CODE) || (cmp == first_decision);

    // refresh, then search
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim           <= MID_CODE;
            trial          <= MID_CODE;
            busy           <= 1'b0;
            trim_refresh   <= 1'b0;
            hold_count     <= 4'd0;
            first_decision <= 1'b0;
            mixed          <= 1'b0;
            cal_done       <= 1'b0;
            cal_sat        <= 1'b0;
        end else if (start) begin
            trim         <= MID_CODE;
            trial        <= MID_CODE;
            busy         <= 1'b1;
            trim_refresh <= 1'b1;
            hold_count   <= 4'd0;
            mixed        <= 1'b0;
            cal_done     <= 1'b0;
            cal_sat      <= 1'b0;
        end else if (busy && !enable) begin
            busy         <= 1'b0;
            trim_refresh <= 1'b0;
        end else if (busy) begin
            if (hold_count != (trim_refresh ? LAST_REFRESH : LAST_HOLD)) begin
                hold_count <= hold_count + 4'd1;
            end else if (trim_refresh) begin
                hold_count   <= 4'd0;
                trim_refresh <= 1'b0;
            end else begin
                hold_count <= 4'd0;
                trial      <= trial >> 1;
                trim       <= (cmp ? trim & ~trial : trim) | (trial >> 1);

                if (trial == MID_CODE)
                    first_decision <= cmp;
                if (!agrees)
                    mixed <= 1'b1;

                if (trial[0]) begin
                    busy     <= 1'b0;
                    cal_done <= 1'b1;
                    cal_sat  <= !mixed && agrees;
                end
            end
        end

    // comparator strobe, stopped between searches. The enable is registered on the falling edge, while
    // clk is low, so the and gate passes only whole pulses.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            strobe_enable <= 1'b0;
        else
            strobe_enable <= start | (busy & enable);

    assign cmp_clk = clk & strobe_enable;

endmodule

`timescale 1ns / 1ps

module popmix_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       cmp,
    output logic [5:0] trim,
    output logic       cal_done,
    output logic       cal_sat
);

    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam logic [2:0] LAST_HOLD = 3'd5;

    logic [1:0] reset_sync;
    logic       reset_n;
    logic [2:0] enable_sync;
    logic       enable;
    logic       start;
    logic       busy;
    logic [5:0] trial;
    logic [2:0] hold_count;
    logic       first_decision;
    logic       mixed;
    logic       agrees;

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

    // search
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            trim           <= MID_CODE;
            trial          <= MID_CODE;
            busy           <= 1'b0;
            hold_count     <= 3'd0;
            first_decision <= 1'b0;
            mixed          <= 1'b0;
            cal_done       <= 1'b0;
            cal_sat        <= 1'b0;
        end else if (start) begin
            trim       <= MID_CODE;
            trial      <= MID_CODE;
            busy       <= 1'b1;
            hold_count <= 3'd0;
            mixed      <= 1'b0;
            cal_done   <= 1'b0;
            cal_sat    <= 1'b0;
        end else if (busy && !enable) begin
            busy <= 1'b0;
        end else if (busy) begin
            if (hold_count == LAST_HOLD) begin
                hold_count <= 3'd0;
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
            end else begin
                hold_count <= hold_count + 3'd1;
            end
        end

endmodule

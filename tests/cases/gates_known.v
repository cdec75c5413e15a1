// cells as gates, written by tools/gates.tcl from gates_known.blif
`timescale 1ns / 1ps

module cells (
    input  wire       a,
    input  wire       b,
    input  wire       s,
    input  wire       clk,
    input  wire       rst_n,
    input  wire [1:0] d,
    output wire [8:0] y,
    output wire [4:0] q,
    output wire       na,
    output wire       copy
);

    wire held;
    wire low;
    wire spare;

    and g1 (y[0], a, ~b);
    nand g2 (y[1], a, b);
    or g3 (y[2], a, b);
    nor g4 (y[3], a, b);
    xor g5 (y[4], a, b);
    xnor g6 (y[5], a, b);
    assign y[6] = s ? b : a;
    buf g8 (y[7], s);
    not g9 (y[8], ~b);
    not g10 (na, a);
    gates_flop g11 (.D(d[0]), .C(clk), .S(1'b0), .R(1'b0), .Q(q[0]));
    gates_flop g12 (.D(d[1]), .C(~clk), .S(1'b0), .R(1'b0), .Q(q[1]));
    gates_flop g13 (.D(~b), .C(clk), .S(1'b0), .R(~rst_n), .Q(q[2]));
    gates_flop g14 (.D(1'b1), .C(~clk), .S(s), .R(1'b0), .Q(q[3]));
    gates_flop g15 (.D(q[0]), .C(clk), .S(~rst_n), .R(1'b0), .Q(held));
    gates_flop g16 (.D(1'b0), .C(clk), .S(1'b0), .R(s), .Q(low));
    xor g17 (q[4], held, low);
    buf g18 (copy, a);
    buf g19 (spare, held);

endmodule

module gates_flop (
    input  wire D,
    input  wire C,
    input  wire S,
    input  wire R,
    output reg  Q
);

    always @(posedge C or posedge S or posedge R)
        if (R)
            Q <= 1'b0;
        else if (S)
            Q <= 1'b1;
        else
            Q <= D;

endmodule

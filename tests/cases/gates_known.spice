* cells as XSPICE gates, written by tools/gates.tcl from gates_known.blif
.subckt cells_gates a b s clk rst_n d1 d0 y8 y7 y6 y5 y4 y3 y2 y1 y0 q4 q3 q2 q1 q0 na copy
.model gate_inverter d_inverter(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_buffer d_buffer(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_and d_and(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_nand d_nand(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_or d_or(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_nor d_nor(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_xor d_xor(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_xnor d_xnor(rise_delay=20p fall_delay=20p input_load=1f)
.model gate_mux d_lut(table_values="01010011" rise_delay=20p fall_delay=20p input_load=1f)
.model gate_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p
+ data_load=1f clk_load=1f set_load=1f reset_load=1f ic=0)
.model gate_high d_pullup(load=1f)
.model gate_low d_pulldown(load=1f)
ahigh n1 gate_high
alow n2 gate_low
a1 [a ~b] y0 gate_and
a2 [a b] y1 gate_nand
a3 [a b] y2 gate_or
a4 [a b] y3 gate_nor
a5 [a b] y4 gate_xor
a6 [a b] y5 gate_xnor
a7 [a b s] y6 gate_mux
a8 s y7 gate_buffer
a9 ~b y8 gate_inverter
a10 a na gate_inverter
a11 d0 clk NULL NULL q0 NULL gate_flop
a12 d1 ~clk NULL NULL q1 NULL gate_flop
a13 ~b clk NULL ~rst_n q2 NULL gate_flop
a14 n1 ~clk s NULL q3 NULL gate_flop
a15 q0 clk ~rst_n NULL held NULL gate_flop
a16 n2 clk NULL s low NULL gate_flop
a17 [held low] q4 gate_xor
a18 a copy gate_buffer
.ends cells_gates

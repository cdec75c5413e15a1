if {[llength $argv] < 3} {
    error "usage: yosys -c tools/gates_synth.tcl -- TOP NETLIST.blif SOURCES..."
}
set sources [lassign $argv top blif]

yosys read_slang {*}$sources
yosys hierarchy -check -top $top
yosys synth -flatten -top $top

# flops that XSPICE's d_dff can stand in for, with an inverted clock, set or reset where needed
yosys dfflegalize \
    -cell {$_DFF_P_} x -cell {$_DFF_N_} x \
    -cell {$_DFF_PN0_} x -cell {$_DFF_PN1_} x -cell {$_DFF_PP0_} x -cell {$_DFF_PP1_} x \
    -cell {$_DFF_NN0_} x -cell {$_DFF_NN1_} x -cell {$_DFF_NP0_} x -cell {$_DFF_NP1_} x
yosys abc -g AND,NAND,OR,NOR,XOR,XNOR,MUX
yosys opt_clean
yosys check -assert
yosys stat

yosys write_blif -icells -gates -conn -impltf $blif

if {[llength $argv] < 3} {
    error "usage: yosys -c tools/gates_equiv.tcl -- TOP NETLIST.v SOURCES..."
}
set sources [lassign $argv top netlist]

# output bits, each of which must be proven
yosys read_slang {*}$sources
yosys hierarchy -check -top $top
yosys splitnets -ports
if {![regexp {(\d+) objects} [yosys tee -q -s result.string select -count o:*] -> output_bits] || $output_bits == 0} {
    error "no output bits found in $top"
}
yosys design -reset

# the RTL as written
yosys read_slang {*}$sources
yosys hierarchy -check -top $top
yosys proc
yosys opt_clean
yosys rename $top gold
yosys design -stash gold

# the netlist as the converter wrote it
yosys read_verilog $netlist
yosys hierarchy -check -top $top
yosys proc
yosys flatten
yosys opt_clean
yosys rename $top gate
yosys design -stash gate

# registers are paired by name. Induction over one step then covers every state in which the
# pairs agree, and the asynchronous reset brings both designs into such a state. clk2fflogic
# turns clock edges and resets into logic, so a flop on the wrong edge fails too
yosys design -copy-from gold -as gold gold
yosys design -copy-from gate -as gate gate
yosys clk2fflogic
yosys equiv_make gold gate equiv
yosys hierarchy -top equiv
yosys select -assert-min $output_bits t:\$equiv
yosys equiv_induct -seq 1
yosys equiv_status -assert

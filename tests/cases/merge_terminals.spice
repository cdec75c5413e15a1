* merge_terminals, a fet with its body missing
.subckt merge_terminals vdd vss in out
X0 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
X1 out in vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
.ends merge_terminals

* merge_no_width, a fet without w
.subckt merge_no_width vdd vss in out
X0 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 l=0.15
.ends merge_no_width

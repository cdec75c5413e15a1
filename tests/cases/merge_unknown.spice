* merge_unknown, a device letter ngspice has but a Magic extraction never writes
.subckt merge_unknown vdd vss in out
X0 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
Q1 out in vss npn
.ends merge_unknown

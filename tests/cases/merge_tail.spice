* merge_tail, the tail of a pair and a rail of dummies as Magic's ext2spice writes them

.subckt merge_tail tail inp inn dp dn vdd
X0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.6
X1 tail inp dp vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.6
X2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.6
X3 tail inn dn vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.6
X4 tail tail tail vdd sky130_fd_pr__pfet_01v8_lvt ad=5.8 pd=40.58 as=29 ps=202.9 w=20 l=0.6
X5 tail tail tail vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=0 ps=0 w=20 l=0.6
C0 tail vdd 12.5f
.ends merge_tail

.subckt merge_rail vss
X0 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=3.8 pd=25.9 as=0.66 ps=4.33 w=4 l=0.15
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=1.24 ps=8.62 w=4 l=0.15
.ends merge_rail

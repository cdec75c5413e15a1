* merge_known, written as Magic's ext2spice writes a flat cell

.subckt merge_known vdd vss in out bias tap
* four fingers in both orientations, each with its own share of vss
X0 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3.3 as=0.6 ps=4.3 w=4 l=0.15
X1 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3.8 as=0.5 ps=3.8 w=4 l=0.15
X2 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.8
+ as=0.6 ps=4.3 w=4 l=0.15
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=4.8 as=0.6 ps=4.3 w=4 l=0.15
X4 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.4 ps=2.8 w=2 l=0.15
X5 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.8 as=0.3 ps=2.3 w=2 l=0.15
X6 out bias vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=1.2 ps=8.6 w=4 l=0.15
X7 out bias vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0 ps=0 w=4 l=0.15 $ a comment
C0 out vss 1.25f
X8 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.62 ps=4.62 w=2 l=0.15
X9 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
X10 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=0.33 ps=2.33 w=2 l=0.15
* dummies, the whole node again on the first terminal without a share of it
X11 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.33 pd=2.33 as=3.8 ps=27.8 w=2 l=0.15
X12 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.62 pd=4.62 as=0 ps=0 w=2 l=0.15
X13 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=5.2 ps=38.0 w=4 l=0.15
X14 tap out vss sky130_fd_pr__res_high_po_2p85 l=7.5
R0 tap vss 12.5
C1 in out 0.5f
C2 in vss 0
C3 bias vss 2.25e-16
C4 tap vss 0.84f $ **FLOATING
.ends merge_known

.subckt merge_side out in vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.6 ps=4.3 w=4 l=0.15 m=2 mult=2
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.9 pd=6.3 as=0.3 ps=2.3 w=4 l=0.15
.ends merge_side

* popmix_lo_final
.subckt popmix_lo_final php phn lop lon vdd vss

* lop follows php, so it is driven from phn
* w 24/64 u: 82 ps edges at tt into two 76 u switch gates and 31 fF of quad wiring, with wire resistance
* p/n ratio 2.7: lop and lon cross under 1 V at every corner
* nf 6 n: 4 u fingers, each gate contacted at one end, 6 u ones crossed at 1.03 V with wire resistance
xm1 lop phn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 m=1 mult=1
xm2 lop phn vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 m=1 mult=1
xm3 lon php vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32 nrd=0.0121 nrs=0.0121 sa=0 sb=0 sd=0 m=1 mult=1
xm4 lon php vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 m=1 mult=1
.ends popmix_lo_final

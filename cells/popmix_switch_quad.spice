* popmix_switch_quad
.subckt popmix_switch_quad rfp rfn lop lon bbp bbn vss

* four separate switches so that each draws its own mismatch
* w 64 u: rsw 21.6 ohm at tt, 32 at ss_hot, 12 at ff_cold, vgs vdd-0.5 V, body at vss
* l 0.15 u: minimum, least gate charge for the lo driver
* nf 16: 4 u fingers, low gate resistance, square common-centroid layout
xm1 bbp lop rfp vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 m=1 mult=1
xm2 bbn lop rfn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 m=1 mult=1
xm3 bbn lon rfp vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 m=1 mult=1
xm4 bbp lon rfn vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 sa=0 sb=0 sd=0 m=1 mult=1
.ends popmix_switch_quad

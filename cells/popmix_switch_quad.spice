* popmix_switch_quad
.subckt popmix_switch_quad rfp rfn lop lon bbp bbn vss

* four separate switches so that each draws its own mismatch
* w 76 u: rsw under its 35 ohm row at ss_hot with the drawn wiring's resistance
* rsw as drawn 23.6 ohm at tt, 32.5 at ss_hot, 16.3 at ff_cold, vgs vdd-0.5 V, body at vss
* l 0.15 u: minimum, least gate charge for the lo driver
* nf 16: 4.75 u fingers, low gate resistance, square common-centroid layout
xm1 bbp lop rfp vss sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xm2 bbn lop rfn vss sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xm3 bbn lon rfp vss sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xm4 bbp lon rfn vss sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
.ends popmix_switch_quad

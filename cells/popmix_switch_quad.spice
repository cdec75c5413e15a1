* popmix_switch_quad
.subckt popmix_switch_quad rfp rfn lop lon bbp bbn vss

* four separate switches so that each draws its own mismatch
* w 50 u: rsw near 22 ohm at vgs 1.3 V with vth near 0.72 V under 0.5 V of body bias
* l 0.15 u: minimum length, least gate charge for the lo to move
* nf 10: 5 u fingers keep gate resistance low and the layout square
xm1 bbp lop rfp vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 m=1 mult=1
xm2 bbn lop rfn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 m=1 mult=1
xm3 bbn lon rfp vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 m=1 mult=1
xm4 bbp lon rfn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0 m=1 mult=1
.ends popmix_switch_quad

* popmix_bias
.subckt popmix_bias ibias vcm iota itrim vdd vss

* bench current mirror, 10 u a unit
* w 4.8 u: 48 u a for the ota, 4% under the unit to hold the power row with the drawn lo path
* l 2 u: long for matching and output resistance
xm1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 m=5 mult=5
xm2 iota ibias vss vss sky130_fd_pr__nfet_01v8 w=4.8 l=2 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18 nrd=0.0604 nrs=0.0604 sa=0 sb=0 sd=0 m=5 mult=5
* w 6.3 u: 12.6 u a a unit, 25.2 u a for the trim dac
xm3 itrim ibias vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=2 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18 nrd=0.046 nrs=0.046 sa=0 sb=0 sd=0 m=2 mult=2

* vcm divider, 5 of 18 equal units from vss, 20 u a
* equal units keep the ratio over process and temperature
xr1 vdd t1 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr3 t2 t3 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr4 t3 t4 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr5 t4 t5 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr6 t5 t6 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr8 t7 t8 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr9 t8 t9 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr10 t9 t10 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr11 t10 t11 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr12 t11 t12 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr13 t12 vcm vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr14 vcm b1 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr15 b1 b2 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr16 b2 b3 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr17 b3 b4 vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1
xr18 b4 vss vss sky130_fd_pr__res_high_po w=1 l=14 m=1 mult=1

* vcm filter, 2 pF
xc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=1 mult=1
.ends popmix_bias

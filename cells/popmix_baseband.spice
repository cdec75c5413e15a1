* popmix_baseband
.subckt popmix_baseband bbp bbn outp outn vss

* feedback resistors, 1 kohm
* w 2.85 u: wide for matching and low 1/f
xr1 bbp outn vss sky130_fd_pr__res_high_po w=2.85 l=7.5 m=1 mult=1
xr2 bbn outp vss sky130_fd_pr__res_high_po w=2.85 l=7.5 m=1 mult=1

* baseband capacitors, 20 pF
xc1 bbp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11
xc2 bbn vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11

* feedback capacitors, 5.8 pF across each rf
* without them the loop keeps near 40 deg while the lo is stopped and the port is ac coupled.
* 8.5 pF left 2.17 MHz of bandwidth at ss_hot with the 76 um switches
xc3 bbp outn sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=3 mult=3
xc4 bbn outp sky130_fd_pr__cap_mim_m3_1 w=31 l=31 m=3 mult=3
.ends popmix_baseband

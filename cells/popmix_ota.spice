* popmix_ota
.subckt popmix_ota bbp bbn outp outn vcm iota vdd vss

* reference and mirrors, 48 u a unit
* w 40 u l 1 u: long so that the tail and the common-mode tail keep their ratio
xm1 iota iota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 m=1 mult=1
xm2 tail iota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 m=60 mult=60
xm3 outp iota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 m=10 mult=10
xm4 outn iota vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 m=10 mult=10
* w 40.52 u: 1.25% above the unit, for its lower drain voltage against the main tail, on the 5 nm grid
xm5 cmtail iota vdd vdd sky130_fd_pr__pfet_01v8 w=40.52 l=1 nf=4 ad=5.8754 as=8.8131 pd=41.68 ps=62.52 nrd=0.0072 nrs=0.0072 sa=0 sb=0 sd=0 m=8 mult=8

* input pair, 1.44 mA each
* w 4800 u l 0.6 u: gm near 22 mS for low e_n
* body at vdd lifts the tail, which gives the pair its drain voltage
xm6 c1p bbp tail vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.6 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 m=6 mult=6
xm7 c1n bbn tail vdd sky130_fd_pr__pfet_01v8_lvt w=800 l=0.6 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 m=6 mult=6

* cascodes
* gate at vcm: the sources sit one vsg above the input common mode, 0.2 V below the tail
* w 1600 u l 0.35 u: low vsg, short for little capacitance on the pair drains
xm18 d1p vcm c1p c1p sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 m=2 mult=2
xm19 d1n vcm c1n c1n sky130_fd_pr__pfet_01v8_lvt w=800 l=0.35 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18 nrd=0.0004 nrs=0.0004 sa=0 sb=0 sd=0 m=2 mult=2

* first-stage loads, 24 u a unit, all under common-mode control
* w 8 u l 2 u and 155 ohm degeneration: flicker noise below that of the input pair
* lvt: the lower mirror gate leaves the sense pair in saturation at ss_hot
xm8 d1p cmd sp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 m=60 mult=60
xm9 d1n cmd sn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 m=60 mult=60
xr7 sp vss vss sky130_fd_pr__res_high_po w=1.41 l=8.9 m=15 mult=15
xr8 sn vss vss sky130_fd_pr__res_high_po w=1.41 l=8.9 m=15 mult=15

* output stage, 0.48 mA each
* lvt: first-stage outputs sit near 0.6 V, leaving the pair and cascode their drain voltage
xm10 outp d1p vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1 mult=1
xm11 outn d1n vss vss sky130_fd_pr__nfet_01v8_lvt w=240 l=0.25 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.0012 nrs=0.0012 sa=0 sb=0 sd=0 m=1 mult=1

* miller compensation
* rz near 400 ohm, above 1/gm2 at ss_hot. the zero near 15 MHz buys common-mode margin
* more gives the lo-static differential loop a second crossing near 250 MHz
xr1 d1p zp vss sky130_fd_pr__res_high_po w=2.85 l=2 m=1 mult=1
xr2 d1n zn vss sky130_fd_pr__res_high_po w=2.85 l=2 m=1 mult=1
* cc 33 pF each side
xc1 zp outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=18 mult=18
xc2 zn outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=18 mult=18

* common-mode sense
* 20 kohm each side, 1.85 pF across so that the sense gate adds no pole
* bottom plates on the outputs
xr3 outp cms vss sky130_fd_pr__res_high_po w=1.41 l=85.05 m=1 mult=1
xr4 outn cms vss sky130_fd_pr__res_high_po w=1.41 l=85.05 m=1 mult=1
xc3 cms outp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1
xc4 cms outn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=1 mult=1

* common-mode amplifier, 192 u a each side
* w 160 u l 1 u: gm near 1.8 mS, area for a common-mode offset near 1.5 mV sigma
xm12 cmd cms cmtail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 m=1 mult=1
xm13 cmr vcm cmtail vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 nrd=0.0018 nrs=0.0018 sa=0 sb=0 sd=0 m=1 mult=1
* the diode drain sits 0.25 V below its gate, near the load drains, so that the 7.5 to 1 ratio holds.
* without it the output common mode moves by several mV over the corners.
xm14 cmx cmd cs vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 m=8 mult=8
xr5 cmd cmx vss sky130_fd_pr__res_high_po w=1.41 l=4.67 m=1 mult=1
xr9 cs vss vss sky130_fd_pr__res_high_po w=1.41 l=8.9 m=2 mult=2
* matching diode for the reference side
xm17 cmy cmr cr vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 m=8 mult=8
xr6 cmr cmy vss sky130_fd_pr__res_high_po w=1.41 l=4.67 m=1 mult=1
xr10 cr vss vss sky130_fd_pr__res_high_po w=1.41 l=8.9 m=2 mult=2

* start-up
* off while the output common mode is near vcm. with the outputs near vdd the input pair is off, and at ss_cold
* nothing else lifts the first-stage outputs, so these pull them up until the second stage conducts.
xm15 vdd cms d1p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 m=1 mult=1
xm16 vdd cms d1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 m=1 mult=1
.ends popmix_ota

popmix rx_capacitive: port match of the lo path and quad into a capacitive baseband alone
.include cells/popmix.spice
.option klu

.param f_lo=915e6
.param f_if=1e6
.param a_emf=6.325e-3
* lo and tone from time zero
.param lo_start=0
.param tone_start=0

vdd vdd 0 {vdd}

* lo and antenna
.include benches/receiver_sources.inc

* the receiver's lo path and quad into c_bb alone: no ota, no rf
xlochain lo_in_p lo_in_n php phn vdd 0 popmix_lo_chain
xlofinal php phn lop lon vdd 0 popmix_lo_final
xquad rfp rfn lop lon bbp bbn 0 popmix_switch_quad
xcbbp bbp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11
xcbbn bbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11

* baseband dc from a bench bias through 1 Mohm, far above the baseband impedance
vbias vb 0 0.5
rbbp vb bbp 1meg
rbbn vb bbn 1meg

.save v(rfp) v(rfn) v(bbp) v(bbn) i(vip) i(vin)

.control
tran 25p 1.5u 0.45u 25p
let vport = v(rfp) - v(rfn)
let iport = (i(vip) - i(vin)) / 2
let vout = v(bbp) - v(bbn)
set wr_singlescale
set wr_vecnames
wrdata rx_capacitive.txt vport iport vout
.endc
.end

popmix rx_capacitive: port match of the lo path and quad into a capacitive baseband alone
.include cells/popmix.spice
.option klu

.param f_lo=915e6
.param f_if=1e6
.param f_rf={f_lo+f_if}
.param a_emf=6.325e-3
.param t_lo={1/f_lo}

vdd vdd 0 {vdd}

* lo from the synthesiser: cmos clock, 50 ohm source, 50 ps edges
vlop lop_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
vlon lon_src 0 pulse({vdd} 0 0 50p 50p {t_lo/2-50p} {t_lo})
rlop lop_src lo_in_p 50
rlon lon_src lo_in_n 50

* antenna: 50 ohm differential source, 100 pF application coupling each side
vsp sp 0 dc 0 sin(0 {a_emf/2} {f_rf})
vsn sn 0 dc 0 sin(0 {-a_emf/2} {f_rf})
rsp sp ap 25
rsn sn an 25
csp ap apc 100p
csn an anc 100p
vip apc rfp 0
vin anc rfn 0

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

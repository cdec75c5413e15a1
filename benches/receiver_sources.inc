* lo from the synthesiser: cmos clock through 50 ohm, 50 ps edges, held with lo_in_p high until lo_start
vlop lop_src 0 pulse({vdd} 0 {lo_start} 50p 50p {0.5/f_lo-50p} {1/f_lo})
vlon lon_src 0 pulse(0 {vdd} {lo_start} 50p 50p {0.5/f_lo-50p} {1/f_lo})
rlop lop_src lo_in_p 50
rlon lon_src lo_in_n 50

* antenna: 50 ohm differential, 100 pF application coupling each side, a tone of emf a_emf from tone_start
vsp sp 0 dc 0 sin(0 {a_emf/2} {f_lo+f_if} {tone_start})
vsn sn 0 dc 0 sin(0 {-a_emf/2} {f_lo+f_if} {tone_start})
rsp sp ap 25
rsn sn an 25
csp ap apc 100p
csn an anc 100p
vip apc rfp 0
vin anc rfn 0

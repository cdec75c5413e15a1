popmix rx: conversion gain, s11 and power with the lo running
.include cells/popmix.spice
.option klu

.param f_if=1e6
.param f_rf={f_lo+f_if}
* -40 dBm available from 50 ohm: 6.32 mV emf amplitude
.param a_emf=6.325e-3
.param t_lo={1/f_lo}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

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

* trim at mid-code, comparator strobed at 20 MHz
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk cmp_clk 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp ibias vdd 0 popmix

.save v(rfp) v(rfn) v(outp) v(outn) v(vdd) i(vip) i(vin) i(vdd)

.control
tran 25p 1.5u 0.45u 25p
let vport = v(rfp) - v(rfn)
let iport = (i(vip) - i(vin)) / 2
let vout = v(outp) - v(outn)
let pwr = -1e3 * i(vdd) * v(vdd)
meas tran power_mw avg pwr from=0.5u to=1.5u
meas tran vout_dc avg vout from=0.5u to=1.5u
set wr_singlescale
set wr_vecnames
wrdata rx.txt vport iport vout
.endc
.end

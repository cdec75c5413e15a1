popmix rx: conversion gain, s11 and power with the lo running
.include cells/popmix.spice
.option klu

.param f_if=1e6
* -40 dBm available from 50 ohm: 6.32 mV emf amplitude
.param a_emf=6.325e-3
* lo and tone from time zero
.param lo_start=0
.param tone_start=0

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo and antenna
.include benches/receiver_sources.inc

* trim at mid-code, comparator strobe stopped as after calibration
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

.save v(rfp) v(rfn) v(outp) v(outn) v(vdd) i(vip) i(vin) i(vdd)

.control
tran 25p 1.3u 0.25u 25p
let vport = v(rfp) - v(rfn)
let iport = (i(vip) - i(vin)) / 2
let vout = v(outp) - v(outn)
let pwr = -1e3 * i(vdd) * v(vdd)
meas tran power_mw avg pwr from=0.3u to=1.3u
meas tran vout_dc avg vout from=0.3u to=1.3u
set wr_singlescale
set wr_vecnames
wrdata rx.txt vport iport vout
rusage all
.endc
.end

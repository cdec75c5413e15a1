popmix two_tone: in-band third-order intercept with the lo running, tones 1.0 and 1.2 MHz above the lo
.include cells/popmix.spice
.option klu

.param f_lo=915e6
* each tone in dBm available from 50 ohm
.param p_tone=-30
.param a_tone={sqrt(8 * 50 * 1e-3 * 10 ** (p_tone / 10))}
.csparam p_tone={p_tone}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo from the synthesiser: cmos clock through 50 ohm, 50 ps edges
vlop lop_src 0 pulse({vdd} 0 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
vlon lon_src 0 pulse(0 {vdd} 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
rlop lop_src lo_in_p 50
rlon lon_src lo_in_n 50

* antenna: two tones in series, 50 ohm differential, 100 pF coupling each side
vsp sp bp dc 0 sin(0 {a_tone/2} {f_lo+1e6})
vsn sn bn dc 0 sin(0 {-a_tone/2} {f_lo+1e6})
vbp bp 0 dc 0 sin(0 {a_tone/2} {f_lo+1.2e6})
vbn bn 0 dc 0 sin(0 {-a_tone/2} {f_lo+1.2e6})
rsp sp ap 25
rsn sn an 25
csp ap rfp 100p
csn an rfn 100p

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

.save v(outp) v(outn)

.control
* the tones repeat every 5 us. 50 ps steps, which moved rx's gain by 0.04 dB against 25 ps
tran 50p 5.5u 0.5u 50p
linearize
let last = length(time) - 2
let t = time[0,last]
let vout = v(outp)[0,last] - v(outn)[0,last]
let lower = abs(2 * mean(vout * exp(-2 * pi * j(1) * 1e6 * t)))
let upper = abs(2 * mean(vout * exp(-2 * pi * j(1) * 1.2e6 * t)))
let lower_im3 = abs(2 * mean(vout * exp(-2 * pi * j(1) * 0.8e6 * t)))
let upper_im3 = abs(2 * mean(vout * exp(-2 * pi * j(1) * 1.4e6 * t)))
let fundamental_mv = 1e3 * (lower + upper) / 2
let im3_mv = 1e3 * (lower_im3 + upper_im3 + abs(lower_im3 - upper_im3)) / 2
let iip3_dbm = p_tone + 10 * log10(fundamental_mv / im3_mv)
echo "fundamental_mv = $&fundamental_mv"
echo "im3_mv = $&im3_mv"
echo "iip3_dbm = $&iip3_dbm"
rusage all
.endc
.end

popmix blocker: wanted tone's gain with a blocker above the lo, lo running
.include cells/popmix.spice
.option klu

.param f_lo=915e6
.param f_if=1e6
* wanted tone at -40 dBm available, as in rx
.param a_emf=6.325e-3
* blocker in dBm available from 50 ohm, f_offset above the lo. both tones repeat every 1 us
.param p_blocker=-10
.param f_offset=20e6
.param a_blocker={sqrt(8 * 50 * 1e-3 * 10 ** (p_blocker / 10))}
* reference=1 runs the same deck without the blocker first and prints the gain loss
.param reference=1
.csparam reference={reference}
.csparam f_if={f_if}
.csparam f_offset={f_offset}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo from the synthesiser: cmos clock through 50 ohm, 50 ps edges
vlop lop_src 0 pulse({vdd} 0 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
vlon lon_src 0 pulse(0 {vdd} 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
rlop lop_src lo_in_p 50
rlon lon_src lo_in_n 50

* antenna: wanted tone and blocker in series, 50 ohm differential, 100 pF coupling each side
.param blocker_on=1
vsp sp bp dc 0 sin(0 {a_emf/2} {f_lo+f_if})
vsn sn bn dc 0 sin(0 {-a_emf/2} {f_lo+f_if})
vbp bp 0 dc 0 sin(0 {blocker_on*a_blocker/2} {f_lo+f_offset})
vbn bn 0 dc 0 sin(0 {-blocker_on*a_blocker/2} {f_lo+f_offset})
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

.save v(outp) v(outn) v(x1.bbp) v(x1.bbn)

.control
* one period of both tones after 0.3 us to settle, on a uniform 25 ps grid without its last point
if reference = 1
  alterparam blocker_on = 0
  reset
  tran 25p 1.3u 0.3u 25p
  linearize
  let last = length(time) - 2
  let t = time[0,last]
  let vout = v(outp)[0,last] - v(outn)[0,last]
  let wanted = abs(2 * mean(vout * exp(-2 * pi * j(1) * f_if * t)))
  set wanted_reference = "$&wanted"
  alterparam blocker_on = 1
  reset
end

tran 25p 1.3u 0.3u 25p
linearize
let last = length(time) - 2
let t = time[0,last]
let vout = v(outp)[0,last] - v(outn)[0,last]
let vbb = v(x1.bbp)[0,last] - v(x1.bbn)[0,last]
let wanted_mv = 1e3 * abs(2 * mean(vout * exp(-2 * pi * j(1) * f_if * t)))
let bb_blocker_mv = 1e3 * abs(2 * mean(vbb * exp(-2 * pi * j(1) * f_offset * t)))
let out_peak_v = vecmax(abs(vout))
let outp_high = vecmax(v(outp)[0,last])
let outn_high = vecmax(v(outn)[0,last])
let outp_low = vecmin(v(outp)[0,last])
let outn_low = vecmin(v(outn)[0,last])
let out_high_v = (outp_high + outn_high + abs(outp_high - outn_high)) / 2
let out_low_v = (outp_low + outn_low - abs(outp_low - outn_low)) / 2
echo "wanted_mv = $&wanted_mv"
echo "bb_blocker_mv = $&bb_blocker_mv"
echo "out_peak_v = $&out_peak_v"
echo "out_high_v = $&out_high_v"
echo "out_low_v = $&out_low_v"
if reference = 1
  let gain_loss_db = 20 * log10(1e3 * $wanted_reference / wanted_mv)
  echo "gain_loss_db = $&gain_loss_db"
end
rusage all
.endc
.end

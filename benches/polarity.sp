popmix polarity: comparator decisions against the sign of the baseband output, whole receiver
.include cells/popmix.spice

* 40 uA into bbp and out of bbn for 300 ns, then the other way, which puts about 70 mV of either sign
* on the output. cmp must be high exactly when outp is above outn, at the last strobe of each half.
.param inj=40u
.csparam vsup={vdd}

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, 100 pF application coupling
rsp ap 0 25
rsn an 0 25
csp ap rfp 100p
csn an rfn 100p

* trim at mid-code, comparator strobed at 20 MHz behind 200 ohm
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk clk_a 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_a cmp_clk 200

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix
iinj x1.bbn x1.bbp pwl(0 {inj} 300n {inj} 301n {-inj})

.save v(outp) v(outn) v(cmp)

.control
tran 100p 600n 0 100p
let vout = v(outp) - v(outn)

* the strobes rise at 25 ns plus 50 ns steps, and the latch holds each decision until the next
meas tran vout_first find vout at=270n
meas tran cmp_first find v(cmp) at=295n
meas tran vout_second find vout at=570n
meas tran cmp_second find v(cmp) at=595n
let high_first = cmp_first gt vsup / 2
let high_second = cmp_second gt vsup / 2
let errors = (high_first ne (vout_first gt 0)) + (high_second ne (vout_second gt 0))
let swing_mv = 1e3 * min(abs(vout_first), abs(vout_second))
if (swing_mv gt 20) and (vout_first * vout_second lt 0)
  echo "polarity_errors = $&errors"
else
  echo "the injection left $&swing_mv mV at the output, too little to judge the comparator"
end
echo "swing_mv = $&swing_mv"
rusage all
.endc
.end

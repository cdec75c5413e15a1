popmix model: on-state two-tone and output limit
.include cells/popmix.spice
.option klu

* v_bb, low_dbm and high_dbm come from the model bench
.csparam low_dbm={low_dbm}
.csparam high_dbm={high_dbm}

vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* trim at mid-code, comparator clock low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

* 50 ohm differential source, dc coupled at the baseband level v_bb, tones at 1.0 and 1.2 MHz
vcm cm 0 {v_bb}
vsweep s0 cm 0
vtone1 s1 s0 sin(0 0 1e6)
vtone2 sp s1 sin(0 0 1.2e6)
esn sn cm sp cm -1
rsp sp rfp 25
rsn sn rfn 25

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

.control
save v(outp) v(outn)
set wr_singlescale
set wr_vecnames

* two tones of equal available power, 2 us to settle and one 5 us common period at 2 ns
let amplitude = sqrt(8 * 50e-3 * 10^(low_dbm / 10)) / 2
alter @vtone1[sin] = [ 0 $&amplitude 1e6 ]
alter @vtone2[sin] = [ 0 $&amplitude 1.2e6 ]
tran 2n 7u 2u 2n
linearize
let vout = v(outp) - v(outn)
wrdata model_tones_low.txt vout
let amplitude = sqrt(8 * 50e-3 * 10^(high_dbm / 10)) / 2
alter @vtone1[sin] = [ 0 $&amplitude 1e6 ]
alter @vtone2[sin] = [ 0 $&amplitude 1.2e6 ]
tran 2n 7u 2u 2n
linearize
let vout = v(outp) - v(outn)
wrdata model_tones_high.txt vout

* output limit: the emf swept far past the clip, tones off
alter @vtone1[sin] = [ 0 0 1e6 ]
alter @vtone2[sin] = [ 0 0 1.2e6 ]
dc vsweep -100m 100m 2m
let vout = v(outp) - v(outn)
wrdata model_limit.txt vout
.endc
.end

popmix model: static transfer of the on-state network
.include cells/popmix.spice
.option klu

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

* 50 ohm differential source, dc coupled at the baseband common mode, swept about zero
vcm cm 0 0.5
vsweep sp cm 0
esweep sn cm sp cm -1
rsp sp rfp 25
rsn sn rfn 25

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

.control
dc vsweep -15m 15m 1.5m
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata model_sweep.txt vout
.endc
.end

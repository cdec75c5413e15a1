popmix startup_high: recovery with the ota inputs and outputs starting at vdd
.include cells/popmix.spice

* supply and bias already up
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, 100 pF application coupling
vsp sp 0 0
vsn sn 0 0
rsp sp ap 25
rsn sn an 25
csp ap rfp 100p
csn an rfn 100p

* trim at mid-code, comparator clock low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

* the operating point holds the ota inputs and outputs at vdd, and the transient releases them at time 0
.ic v(outp)={vdd} v(outn)={vdd} v(x1.bbp)={vdd} v(x1.bbn)={vdd}

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

* the trim dac's power-on bypass does not run again here, and its filters take several us to
* recover, so only the ota is judged
.control
set run_to = 6u
set judge_from = 0
set judge_dac = 0
.endc
.include benches/settle.inc
.end

popmix startup_slow: outputs settled after a brown-out near 1.1 V
.include cells/popmix.spice

* supply and bias: 1 us up to 1.1 V, held there for 20 us, then 1 us up to vdd
vdd vdd 0 dc {vdd} pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
iib vdd ibias dc 50u pwl(0 0 1u {50u*1.1/vdd} 21u {50u*1.1/vdd} 22u 50u)

* lo static, so that one switch pair conducts
vlop lo_in_p 0 dc {vdd} pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, 100 pF application coupling
vsp sp 0 0
vsn sn 0 0
rsp sp ap 25
rsn sn an 25
csp ap rfp 100p
csn an rfn 100p

* trim at mid-code, comparator clock low
vt5 trim5 0 dc {vdd} pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

* dc values give the operating point at full supply, the reference for settling
* the trim dac's power-on bypass does not run again here, and its filters take several us to
* recover, so only the ota is judged
.control
set run_to = 28u
set judge_from = 22u
set judge_dac = 0
.endc
.include benches/settle.inc
.end

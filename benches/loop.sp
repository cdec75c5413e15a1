popmix loop: differential and common-mode loop gain of the ota with the real loads
.include cells/popmix.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, coupled down to 10 khz
vsp sp 0 0
vsn sn 0 0
rsp sp ap 25
rsn sn an 25
csp ap rfp 318n
csn an rfn 318n

* trim at mid-code, comparator clock low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

* injection points of the loop-gain measurement
iinp 0 x1.bbp dc 0 ac 0
iinn 0 x1.bbn dc 0 ac 0
icms 0 x1.xota.cms dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
set inp = x1.bbp
set inn = x1.bbn
set cms = x1.xota.cms
.endc
.include benches/loop_gain.inc
.end

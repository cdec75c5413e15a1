popmix baseband: -3 dB bandwidth of the transimpedance on the on-state network
.include cells/popmix.spice

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, coupled down to 10 khz
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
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

.control
op
ac dec 40 1e3 1e9

* -3 dB from the gain at 100 khz
let gain = db(v(outp) - v(outn))
meas ac gain_ref find gain at=100e3
let gain_corner = gain_ref - 3
meas ac bw when gain=gain_corner fall=1
let bw_mhz = bw / 1e6
print bw_mhz

* differential gain against frequency, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata baseband_response.txt gain
rusage all
.endc
.end

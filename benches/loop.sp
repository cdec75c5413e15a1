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
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp ibias vdd 0 popmix

* loops opened at gates, with no cut
* the loop gain is minus the product of the forward gain, from a current injected at the gate node,
* and the return, from a current injected at the outputs. the gates are those of the input pair for
* the differential loop and of the common-mode sense pair (x1.xota.cms) for the common-mode loop. the injections
* carry no dc, so the operating point is unchanged.
iinp 0 x1.bbp dc 0 ac 0
iinn 0 x1.bbn dc 0 ac 0
icms 0 x1.xota.cms dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
op

* differential: forward from the inputs, return from the outputs
alter iinp acmag=1
alter iinn acmag=1
alter iinn acphase=180
ac dec 40 1e4 2e9
let dm_forward = (v(outp) - v(outn)) / (v(x1.bbp) - v(x1.bbn))
alter iinp acmag=0
alter iinn acmag=0
alter ioutp acmag=1
alter ioutn acmag=1
alter ioutn acphase=180
ac dec 40 1e4 2e9
let dm_return = (v(x1.bbp) - v(x1.bbn)) / (v(outp) - v(outn))
let dm_loop = -1 * ac1.dm_forward * dm_return
let dm_db = db(dm_loop)
let dm_ph = 180 / pi * cph(dm_loop)
meas ac dm_fc when dm_db=0 fall=1
meas ac dm_phase find dm_ph at=dm_fc
meas ac dm_dc_db find dm_db at=1e4
* phase taken into (-360, 0], so that a loop with positive feedback at dc gives no margin
let dm_pm_deg = 180 + dm_phase - 360 * ceil(dm_phase / 360)
print dm_pm_deg

* common mode: forward from the sense node, return from the outputs driven together
alter ioutn acphase=0
ac dec 40 1e4 2e9
let cm_return = v(x1.xota.cms) / ((v(outp) + v(outn)) / 2)
alter ioutp acmag=0
alter ioutn acmag=0
alter icms acmag=1
ac dec 40 1e4 2e9
let cm_forward = ((v(outp) + v(outn)) / 2) / v(x1.xota.cms)
let cm_loop = -1 * cm_forward * ac3.cm_return
let cm_db = db(cm_loop)
let cm_ph = 180 / pi * cph(cm_loop)
meas ac cm_fc when cm_db=0 fall=1
meas ac cm_phase find cm_ph at=cm_fc
meas ac cm_dc_db find cm_db at=1e4
let cm_pm_deg = 180 + cm_phase - 360 * ceil(cm_phase / 360)
print cm_pm_deg
.endc
.end

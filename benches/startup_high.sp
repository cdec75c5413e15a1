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
vclk cmp_clk 0 0

* the operating point holds the ota inputs and outputs at vdd, and the transient releases them at time 0
.ic v(outp)={vdd} v(outn)={vdd} v(x1.bbp)={vdd} v(x1.bbn)={vdd}

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp ibias vdd 0 popmix

.save v(outp) v(outn) v(x1.vcm) @m.x1.xota.xm2.msky130_fd_pr__pfet_01v8[id]

.control
tran 2n 6u 0 2n

* settled: common mode and difference within 5 mV, tail within 10% of its 3 mA
let cm_error = abs((v(outp) + v(outn)) / 2 - v(x1.vcm))
let dm_error = abs(v(outp) - v(outn))
let tail_error = abs(abs(@m.x1.xota.xm2.msky130_fd_pr__pfet_01v8[id]) / 3e-3 - 1)
let failing = (cm_error gt 5e-3) or (dm_error gt 5e-3) or (tail_error gt 0.1)

* last failing time after the release, or nothing if still failing at the end
let last = length(failing) - 1
let fail_time = failing * time
let settle_ns = vecmax(fail_time) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
if failing[last] eq 0
  print settle_ns
end
let end_cm_mv = cm_error[last] * 1e3
let end_dm_mv = dm_error[last] * 1e3
let end_tail_pct = tail_error[last] * 100
echo "end of run: common-mode error $&end_cm_mv mV, difference $&end_dm_mv mV, tail error $&end_tail_pct %"
.endc
.end

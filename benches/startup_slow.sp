popmix startup_slow: outputs settled after a brown-out near 1.1 V
.include cells/popmix.spice

* supply and bias: 1 us up to 1.1 V, held there for 20 us, then 1 us up to vdd
vdd vdd 0 pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
iib vdd ibias pwl(0 0 1u {50u*1.1/vdd} 21u {50u*1.1/vdd} 22u 50u)

* lo static, so that one switch pair conducts
vlop lo_in_p 0 pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, 100 pF application coupling
vsp sp 0 0
vsn sn 0 0
rsp sp ap 25
rsn sn an 25
csp ap rfp 100p
csn an rfn 100p

* trim at mid-code, comparator clock low
vt5 trim5 0 pwl(0 0 1u 1.1 21u 1.1 22u {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp ibias vdd 0 popmix

.save v(outp) v(outn) v(x1.vcm) @m.x1.xota.xm2.msky130_fd_pr__pfet_01v8[id]

.control
tran 2n 28u 0 2n

* settled: common mode and difference within 5 mV, tail within 10% of its 3 mA
let cm_error = abs((v(outp) + v(outn)) / 2 - v(x1.vcm))
let dm_error = abs(v(outp) - v(outn))
let tail_error = abs(abs(@m.x1.xota.xm2.msky130_fd_pr__pfet_01v8[id]) / 3e-3 - 1)
let failing = (cm_error gt 5e-3) or (dm_error gt 5e-3) or (tail_error gt 0.1)

* last failing time after the final ramp (22 us), or nothing if still failing at the end
let last = length(failing) - 1
let fail_time = failing * time
let settle_ns = (vecmax(fail_time) - 22e-6) * 1e9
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

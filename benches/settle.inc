* settling judged against the operating point at full supply
* the bench sets run_to, the length of its transient, judge_from, the end of its supply ramp, and
* judge_dac, 1 where the trim dac must have settled too.
* settled means the output common mode within 5 mV of vcm, the differential output within 5 mV,
* the supply current within 0.3 mA of the operating point (10% of the ota tail, so a collapsed
* tail or a stuck stage shows), and, where judge_dac is 1, the trim dac's source and sink totals
* within 0.8 uA of the operating point (half a 1.6 uA unit, so that calibration may start).
* settle_ns is the last failing time after judge_from, and a run still failing at its end prints
* nothing.

* gear, because the trapezoidal rule leaves the supply current ringing by several hundred uA
.option method=gear

.save v(outp) v(outn) v(x1.vcm) i(vdd)
.save @m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id]

.control
* reference state
op
let op_cm_mv = abs((v(outp) + v(outn)) / 2 - v(x1.vcm)) * 1e3
let op_dm_mv = abs(v(outp) - v(outn)) * 1e3
let op_supply = i(vdd)
let op_source = abs(@m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id])
let op_sink = abs(@m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id])
let op_source_ua = op_source * 1e6
set op_supply = $&op_supply
set op_source = $&op_source
set op_sink = $&op_sink
echo "operating point: common-mode error $&op_cm_mv mV, difference $&op_dm_mv mV, dac full scale $&op_source_ua uA"

tran 2n $run_to 0 2n

let cm_error = abs((v(outp) + v(outn)) / 2 - v(x1.vcm))
let dm_error = abs(v(outp) - v(outn))
let supply_error = abs(i(vdd) - $op_supply)
let dac_source = abs(@m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id])
let source_error = abs(dac_source - $op_source)
let dac_sink = abs(@m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id])
let sink_error = abs(dac_sink - $op_sink)
let dac_failing = ((source_error gt 0.8e-6) or (sink_error gt 0.8e-6)) and ($judge_dac gt 0)
let failing = (cm_error gt 5e-3) or (dm_error gt 5e-3) or (supply_error gt 0.3e-3) or dac_failing

let last = length(failing) - 1
let fail_time = failing * time
let settle_ns = (vecmax(fail_time) - $judge_from) * 1e9
if settle_ns lt 0
  let settle_ns = 0
end
if (op1.op_cm_mv gt 5) or (op1.op_dm_mv gt 5)
  echo "operating point is not a settled receiver, so it can't be the reference"
else
  if failing[last] eq 0
    print settle_ns
  end
end
let end_cm_mv = cm_error[last] * 1e3
let end_dm_mv = dm_error[last] * 1e3
let end_supply_ua = supply_error[last] * 1e6
let end_source_ua = source_error[last] * 1e6
let end_sink_ua = sink_error[last] * 1e6
echo "end of run: common-mode error $&end_cm_mv mV, difference $&end_dm_mv mV, supply $&end_supply_ua uA, dac source $&end_source_ua uA, sink $&end_sink_ua uA"
rusage all
.endc

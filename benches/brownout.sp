popmix brownout: trim dac at the first decision of a search started 2 us after a supply dip
.include cells/popmix.spice

* supply dips to 1.0 V for 2 us and is back at 3.2 us. cal_en follows 2 us later, the start that the
* startup row allows, and the logic raises trim_refresh two clocks after it for 16 clocks. the msb
* decision falls 8 clocks after trim_refresh drops, where the dac must be within half a unit.
.param dip=1.0
.param back=3.2u
.param refresh_start=5.3u
.param refresh_end=6.1u
.param decision=6.5u
.csparam back={back}
.csparam decision={decision}
.csparam vsup={vdd}

* supply and bias, the bias current following the supply
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.1u {dip} 3.1u {dip} {back} {vdd})
iib vdd ibias dc 50u pwl(0 50u 1u 50u 1.1u {50u*dip/vdd} 3.1u {50u*dip/vdd} {back} 50u)

* lo static, so that one switch pair conducts
vlop lo_in_p 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.1u {dip} 3.1u {dip} {back} {vdd})
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side, 100 pF application coupling
rsp ap 0 25
rsn an 0 25
csp ap rfp 100p
csn an rfn 100p

* code 8 held, refresh from the logic behind its driver resistance, strobe stopped
vt5 trim5 0 0
vt4 trim4 0 0
vt3 trim3 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.1u {dip} 3.1u {dip} {back} {vdd})
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh refresh_a 0 dc 0 pwl(0 0 {refresh_start} 0 {refresh_start+100p} {vdd} {refresh_end} {vdd} {refresh_end+100p} 0)
rrefresh refresh_a trim_refresh 500
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

* gear, because the trapezoidal rule leaves the supply current ringing
.option method=gear

.save v(outp) v(outn) v(vdd) v(trim_refresh)
.save @m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id]
.save @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id]

.control
* reference: the operating point at full supply
op
let op_source = abs(@m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id])
let op_sink = abs(@m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id])
let op_vout = v(outp) - v(outn)
set op_source = $&op_source
set op_sink = $&op_sink
set op_vout = $&op_vout

tran 2n 6.6u 0 2n

let source = abs(@m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id])
let sink = abs(@m.x1.xtrim.xm11.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm19.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm27.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm35.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm43.msky130_fd_pr__nfet_01v8[id] + @m.x1.xtrim.xm51.msky130_fd_pr__nfet_01v8[id])
let vout = v(outp) - v(outn)
let dip_low = vecmin(v(vdd))

* dac totals and output at the decision, and just before the refresh for the record
meas tran source_end find source at=$&decision
meas tran sink_end find sink at=$&decision
meas tran vout_end find vout at=$&decision
meas tran source_before find source at=5.25u
meas tran sink_before find sink at=5.25u

let source_error_ua = abs(source_end - $op_source) * 1e6
let sink_error_ua = abs(sink_end - $op_sink) * 1e6
let dac_error_ua = source_error_ua
if sink_error_ua gt source_error_ua
  let dac_error_ua = sink_error_ua
end
let before_error_ua = abs(source_before - $op_source) * 1e6
if abs(sink_before - $op_sink) * 1e6 gt before_error_ua
  let before_error_ua = abs(sink_before - $op_sink) * 1e6
end
let vout_shift_mv = abs(vout_end - $op_vout) * 1e3
if dip_low gt 1.05
  echo "the supply never dipped: lowest $&dip_low V"
else
  echo "dac_error_ua = $&dac_error_ua"
end
echo "source_error_ua = $&source_error_ua"
echo "sink_error_ua = $&sink_error_ua"
echo "before_refresh_error_ua = $&before_error_ua"
echo "vout_shift_mv = $&vout_shift_mv"
rusage all
.endc
.end

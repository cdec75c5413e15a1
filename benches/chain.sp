popmix chain: whole receiver from a supply ramp, calibrates through popmix_cal, then converts a tone
.include cells/popmix.spice
.option klu

.param f_lo=915e6
.param f_if=1e6
.param a_emf=6.325e-3
* offset injected at the ota inputs: 40 uA into bbp and out of bbn is 12.5 codes, about 3.6 mV at the input
.param inj_ua=40

* sequence: supply and bias ramp over 1 us. cal_en comes 2 us after the ramp, the time at which the
* startup row holds the receiver and the trim dac settled. the logic refreshes the dac's filters
* for 16 clocks, holds each trial 8 clocks and ends 67 clocks after cal_en. the lo starts at the end
* of the refresh, which needs no lo, and the first decision falls 8.5 clocks after it (about 6
* baseband time constants at ss_hot). the tone follows the search with 0.25 us to settle and a
* 1 us window.
.param ramp=1u
.param cal_start=3u
.param lo_start=3.9u
.param tone_start=6.45u
.param run_end=7.7u
.csparam cal_start={cal_start}
.csparam tone_start={tone_start}
.csparam run_end={run_end}
.csparam vsup={vdd}

* supply and bias
vdd vdd 0 pwl(0 0 {ramp} {vdd})
iib vdd ibias pwl(0 0 {ramp} 50u)

* lo and antenna
.include benches/receiver_sources.inc

* calibration logic, synthesised into native xspice gates (make gates), which take back rejected
* steps, so the usual truncation tolerance holds in place of the 1 that xspice devices impose
.include build/gates/popmix_cal.spice
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
acalin [clk_a cal_rst_a cal_en_a cmp] [cal_clk_d cal_rst_d cal_en_d cal_cmp_d] cal_in
xcal cal_clk_d cal_rst_d cal_en_d cal_cmp_d cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_done_d cal_sat_d cal_strobe_d cal_refresh_d popmix_cal_gates
acalout [cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_done_d cal_sat_d cal_strobe_d cal_refresh_d] [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done cal_sat strobe_a refresh_a] cal_out

* logic output drivers
rtrim5 trim5_a trim5 500
rtrim4 trim4_a trim4 500
rtrim3 trim3_a trim3 500
rtrim2 trim2_a trim2 500
rtrim1 trim1_a trim1 500
rtrim0 trim0_a trim0 500
rrefresh refresh_a trim_refresh 500
rstrobe strobe_a cmp_clk 200

* 20 mhz clock for the logic, reset released at 0.5 us, enable at cal_start
vclk clk_a 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vrst cal_rst_a 0 pwl(0 0 500n 0 500.1n {vdd})
ven cal_en_a 0 pwl(0 0 {cal_start} 0 {cal_start+0.1n} {vdd})

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix
iinj x1.bbn x1.bbp {inj_ua*1u}
vinj inj_probe 0 {inj_ua}

* trim dac full scale, from which the code step is taken
.save @m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id]
.save @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id]
.save v(rfp) v(rfn) v(outp) v(outn) i(vip) i(vin) v(inj_probe) v(cal_done) v(cal_sat) v(cmp_clk)
.save v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
set xtrtol=7
* 50 ps steps at most: tools/tone.tcl needs a twentieth of the rf period
tran 50p $&run_end 0 50p
let vport = v(rfp) - v(rfn)
let iport = (i(vip) - i(vin)) / 2
let vout = v(outp) - v(outn)
let code_v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / vsup
let window_start = tone_start - 0.1e-6
let code_time = run_end - 1e-9

* judged only after a finished, unsaturated search that leaves the output within 40 mV
meas tran done_at_tone find v(cal_done) at=$&tone_start
meas tran sat_peak max v(cal_sat) from=$&cal_start to=$&run_end
meas tran offset_v avg vout from=$&window_start to=$&tone_start
meas tran code_end find code_v at=$&code_time

* predicted code: the dac moves 2 units between the inputs per code, and the unit is the full scale
* over 63, taken from this run
let full_scale = abs(@m.x1.xtrim.xm8.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm16.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm24.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm32.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm40.msky130_fd_pr__pfet_01v8[id] + @m.x1.xtrim.xm48.msky130_fd_pr__pfet_01v8[id])
meas tran full_scale_end find full_scale at=$&tone_start
let step_ua = 2 * full_scale_end / 63 * 1e6
let code = floor(code_end + 0.5)
let offset_mv = offset_v * 1e3
let code_expected = 31.5 - v(inj_probe)[0] / step_ua
let code_error_lsb = abs(code - code_expected)
echo "code = $&code"
echo "code_error_lsb = $&code_error_lsb"
echo "offset_mv = $&offset_mv"
echo "step_ua = $&step_ua"
if (done_at_tone > 0.9) & (sat_peak < 0.9) & (abs(offset_v) < 0.04)
  meas tran done_time when v(cal_done)=0.9 rise=1 from=$&cal_start
  let cal_us = (done_time - cal_start - 0.05e-9) * 1e6
  echo "cal_us = $&cal_us"

* strobe stopped and outputs quiet after calibration
  let quiet_from = done_time + 30e-9
  let vcm_out = (v(outp) + v(outn)) / 2
  meas tran strobe_peak max v(cmp_clk) from=$&quiet_from to=$&run_end
  meas tran cm_low min vcm_out from=$&quiet_from to=$&run_end
  meas tran cm_high max vcm_out from=$&quiet_from to=$&run_end
  let strobe_peak_v = strobe_peak
  let cm_ripple_mv = (cm_high - cm_low) * 1e3
  echo "strobe_peak_v = $&strobe_peak_v"
  echo "cm_ripple_mv = $&cm_ripple_mv"
  set wr_singlescale
  set wr_vecnames
  wrdata chain.txt vport iport vout
else
  echo "calibration not accepted: done $&done_at_tone V, sat $&sat_peak V, offset $&offset_mv mV"
end
rusage all
.endc
.end

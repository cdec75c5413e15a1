popmix chain: whole receiver calibrates through popmix_cal, then converts a tone
.include cells/popmix.spice
.option klu

.param f_lo=915e6
.param f_if=1e6
.param f_rf={f_lo+f_if}
.param a_emf=6.325e-3
.param t_lo={1/f_lo}
.param t_tone=2.35u
* offset injected at the ota inputs: 40 uA into bbp and out of bbn is 12.5 codes, about 3.6 mV at the input
.param inj_ua=40

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo from the synthesiser: cmos clock, 50 ohm source, 50 ps edges
vlop lop_src 0 pulse(0 {vdd} 0 50p 50p {t_lo/2-50p} {t_lo})
vlon lon_src 0 pulse({vdd} 0 0 50p 50p {t_lo/2-50p} {t_lo})
rlop lop_src lo_in_p 50
rlon lon_src lo_in_n 50

* antenna quiet until the search is over, then a -40 dBm tone
vsp sp 0 dc 0 sin(0 {a_emf/2} {f_rf} {t_tone})
vsn sn 0 dc 0 sin(0 {-a_emf/2} {f_rf} {t_tone})
rsp sp ap 25
rsn sn an 25
csp ap apc 100p
csn an anc 100p
vip apc rfp 0
vin anc rfn 0

* calibration logic
.model popmix_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/popmix_cal.vvp"] delay=20p
.model cal_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model cal_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
acalin [cmp_clk cal_rst_a cal_en_a cmp] [cal_clk_d cal_rst_d cal_en_d cal_cmp_d] cal_in
acal [cal_clk_d cal_rst_d cal_en_d cal_cmp_d] [cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_done_d cal_sat_d] popmix_cal_vvp
acalout [cal_t5_d cal_t4_d cal_t3_d cal_t2_d cal_t1_d cal_t0_d cal_done_d cal_sat_d] [trim5_a trim4_a trim3_a trim2_a trim1_a trim0_a cal_done cal_sat] cal_out

* logic output drivers
rtrim5 trim5_a trim5 500
rtrim4 trim4_a trim4 500
rtrim3 trim3_a trim3 500
rtrim2 trim2_a trim2 500
rtrim1 trim1_a trim1 500
rtrim0 trim0_a trim0 500

* 20 MHz clock for the comparator and the logic, reset, enable at 0.3 us
vclk clk_a 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
rclk clk_a cmp_clk 200
vrst cal_rst_a 0 pwl(0 0 100n 0 100.1n {vdd})
ven cal_en_a 0 pwl(0 0 300n 0 300.1n {vdd})

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 cmp_clk cmp ibias vdd 0 popmix
iinj x1.bbn x1.bbp {inj_ua*1u}
vinj inj_probe 0 {inj_ua}

.save v(rfp) v(rfn) v(outp) v(outn) i(vip) i(vin) v(inj_probe) v(cal_done) v(cal_sat) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(vdd)

.control
tran 25p 3.6u 0 25p
let vport = v(rfp) - v(rfn)
let iport = (i(vip) - i(vin)) / 2
let vout = v(outp) - v(outn)
let code_v = (32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / v(vdd)

* judged only after a finished, unsaturated search that leaves the output within 40 mV
meas tran done_at_tone find v(cal_done) at=2.35u
meas tran sat_peak max v(cal_sat) from=0 to=3.6u
meas tran offset_v avg vout from=2.25u to=2.35u
meas tran code_end find code_v at=3.6u
let code = floor(code_end + 0.5)
let offset_mv = offset_v * 1e3
let code_expected = 31.5 - v(inj_probe)[0] / 3.2
let code_error_lsb = abs(code - code_expected)
echo "code = $&code"
echo "code_error_lsb = $&code_error_lsb"
echo "offset_mv = $&offset_mv"
if (done_at_tone > 0.9) & (sat_peak < 0.9) & (abs(offset_v) < 0.04)
  meas tran done_time when v(cal_done)=0.9 rise=1
  let cal_us = (done_time - 300.05e-9) * 1e6
  echo "cal_us = $&cal_us"
  set wr_singlescale
  set wr_vecnames
  wrdata chain.txt vport iport vout
else
  echo "calibration not accepted: done $&done_at_tone V, sat $&sat_peak V, offset $&offset_mv mV"
end
.endc
.end

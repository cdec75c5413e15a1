popmix_cal gates: two searches against a fixed comparator threshold
.include build/gates/popmix_cal.spice

.param vdd=1.8
.csparam vsup={vdd}

* bridges
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
ain [clk rst_n cal_en cmp] [clk_d rst_n_d cal_en_d cmp_d] logic_in
xcal clk_d rst_n_d cal_en_d cmp_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d cal_sat_d
+ cmp_clk_d trim_refresh_d popmix_cal_gates
aout [trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d cal_done_d cal_sat_d cmp_clk_d trim_refresh_d]
+ [trim5 trim4 trim3 trim2 trim1 trim0 cal_done cal_sat cmp_clk trim_refresh] logic_out

* 20 MHz clock, reset released at 210 ns, searches from 510 ns and 5510 ns
vclk clk 0 pulse(0 {vdd} 25n 100p 100p 24.9n 50n)
vrst rst_n 0 pwl(0 0 210n 0 210.1n {vdd})
ven cal_en 0 pwl(0 0 510n 0 510.1n {vdd} 5010n {vdd} 5010.1n 0 5510n 0 5510.1n {vdd})

* the comparator trips above code 37 in the first search and at every code in the second
vtarget target 0 pwl(0 37 5200n 37 5200.1n -1)
bcode code 0 v=(32*v(trim5) + 16*v(trim4) + 8*v(trim3) + 4*v(trim2) + 2*v(trim1) + v(trim0)) / {vdd}
bcmp cmp 0 v={vdd} * u(v(code) - v(target) - 0.5)

.control
tran 100p 10.5u 0 1n
meas tran done1 when v(cal_done)=0.9 rise=1
meas tran done2 when v(cal_done)=0.9 rise=2
meas tran code1 find v(code) at=4.9u
meas tran code2 find v(code) at=10.4u
meas tran sat1 find v(cal_sat) at=4.9u
meas tran sat2 find v(cal_sat) at=10.4u
meas tran refresh1_rise when v(trim_refresh)=0.9 rise=1
meas tran refresh1_fall when v(trim_refresh)=0.9 fall=1
meas tran refresh2_rise when v(trim_refresh)=0.9 rise=1 td=5.2u
meas tran refresh2_fall when v(trim_refresh)=0.9 fall=1 td=5.2u
meas tran strobe1_first when v(cmp_clk)=0.9 rise=1
meas tran strobe2_first when v(cmp_clk)=0.9 rise=1 td=5.2u
meas tran strobe1_area integ v(cmp_clk) from=0 to=5.2u
meas tran strobe2_area integ v(cmp_clk) from=5.2u to=10.5u

* times in ns, strobes counted in half periods of the clock at full swing
let done1_ns = done1 * 1e9
let done2_ns = done2 * 1e9
let sat1 = sat1 / vsup
let sat2 = sat2 / vsup
let refresh1_rise_ns = refresh1_rise * 1e9
let refresh1_fall_ns = refresh1_fall * 1e9
let refresh2_rise_ns = refresh2_rise * 1e9
let refresh2_fall_ns = refresh2_fall * 1e9
let strobe1_first_ns = strobe1_first * 1e9
let strobe2_first_ns = strobe2_first * 1e9
let strobes1 = strobe1_area / (25e-9 * vsup)
let strobes2 = strobe2_area / (25e-9 * vsup)
echo "done1_ns = $&done1_ns"
echo "done2_ns = $&done2_ns"
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "sat1 = $&sat1"
echo "sat2 = $&sat2"
echo "refresh1_rise_ns = $&refresh1_rise_ns"
echo "refresh1_fall_ns = $&refresh1_fall_ns"
echo "refresh2_rise_ns = $&refresh2_rise_ns"
echo "refresh2_fall_ns = $&refresh2_fall_ns"
echo "strobe1_first_ns = $&strobe1_first_ns"
echo "strobe2_first_ns = $&strobe2_first_ns"
echo "strobes1 = $&strobes1"
echo "strobes2 = $&strobes2"
rusage all
.endc
.end

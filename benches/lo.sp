popmix lo path: chain, final inverters and switch quad

.param f_lo=915e6
.param t_edge=50p
.csparam flo={f_lo}
.csparam vsup={vdd}
.include cells/popmix.spice

* supplies, lo cells on their own source for power
vdd vdd 0 {vdd}
vlo vdd_lo 0 {vdd}

* bench lo, differential cmos clock behind 50 ohm
vclkp clkp 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vclkn clkn 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
rclkp clkp lo_in_p 50
rclkn clkn lo_in_n 50

* lo path with its wire loads
xlochain lo_in_p lo_in_n php phn vdd_lo 0 popmix_lo_chain
xlofinal php phn lop lon vdd_lo 0 popmix_lo_final
xquad rfp rfn lop lon bbp bbn 0 popmix_switch_quad
xwchain php phn 0 popmix_lo_chain_wires

* quad terminals: quiet 50 ohm port, baseband held at the common mode
crfp rfp sp 100p
crfn rfn sn 100p
rsp sp 0 25
rsn sn 0 25
vbbp bbp 0 0.5
vbbn bbn 0 0.5

.control
save v(lop) v(lon) i(vlo)
let period = 1/flo
let tstop = 24*period
tran 1p $&tstop 0 2p
let t0 = 16*period
let half = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup

* duty and phase skew at half supply
meas tran tpr when v(lop)=$&half rise=1 td=$&t0 > /dev/null
meas tran tpf when v(lop)=$&half fall=1 td=$&tpr > /dev/null
meas tran tnr when v(lon)=$&half rise=1 td=$&tpr > /dev/null
meas tran tnf when v(lon)=$&half fall=1 td=$&tnr > /dev/null
let duty_p = 100*(tpf-tpr)/period
let duty_n = 100*(tnf-tnr)/period
let duty = duty_p
if abs(duty_n-50) > abs(duty_p-50)
  let duty = duty_n
end
let skew = 1e12*abs(tnr-tpr-period/2)

* 10 to 90 percent edges
meas tran epr trig v(lop) val=$&low rise=1 td=$&t0 targ v(lop) val=$&high rise=1 td=$&t0 > /dev/null
meas tran epf trig v(lop) val=$&high fall=1 td=$&t0 targ v(lop) val=$&low fall=1 td=$&t0 > /dev/null
meas tran enr trig v(lon) val=$&low rise=1 td=$&t0 targ v(lon) val=$&high rise=1 td=$&t0 > /dev/null
meas tran enf trig v(lon) val=$&high fall=1 td=$&t0 targ v(lon) val=$&low fall=1 td=$&t0 > /dev/null
let edge = 1e12*max(max(epr, epf), max(enr, enf))

* crossing of the two gate voltages, both directions
meas tran tx1 when v(lop)=v(lon) cross=1 td=$&t0 > /dev/null
meas tran tx2 when v(lop)=v(lon) cross=2 td=$&t0 > /dev/null
meas tran vx1 find v(lop) at=$&tx1 > /dev/null
meas tran vx2 find v(lop) at=$&tx2 > /dev/null
let cross = max(vx1, vx2)

* supply power over eight whole periods
let t1 = t0+8*period
meas tran ilo avg i(vlo) from=$&t0 to=$&t1 > /dev/null
let power = -1e3*ilo*vsup

echo "lo_duty_pct = $&duty"
echo "lo_skew_ps = $&skew"
echo "lo_edge_ps = $&edge"
echo "lo_cross_v = $&cross"
echo "lo_power_mw = $&power"
.endc
.end

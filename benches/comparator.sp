popmix comparator: offset search and decision time

.param f_clk=20e6
.param t_edge=100p
.param v_cm=0.5
.csparam vsup={vdd}
.csparam tclk={1/f_clk}
.csparam vcm={v_cm}

vdd vdd 0 {vdd}

* 20 MHz strobe behind 100 ohm, first rising edge a quarter period in
vclk clk_s 0 pulse(0 {vdd} {0.25/f_clk} {t_edge} {t_edge} {0.5/f_clk-t_edge} {1/f_clk})
rclk clk_s clk 100

* differential input behind 1 kohm, a search level plus a 1 mV step for the decision time
vinp_dc sp 0 {v_cm}
vinn_dc sn 0 {v_cm}
vinp_step sp_s sp 0
vinn_step sn_s sn 0
rinp sp_s inp 1k
rinn sn_s inn 1k

xcmp inp inn clk out vdd 0 popmix_comparator
* wiring of the ota outputs as extracted, about 40 fF a side
cwinp inp 0 40f
cwinn inn 0 40f
xwout out 0 popmix_comparator_wires

.include cells/popmix.spice

.control
save v(out) v(clk)
let t_check = 2*tclk
let t_stop = 2.1*tclk
* at most 20 ps a step. Coarser steps leave an asymmetric truncation error in the
* regeneration that reads as several mV of offset.
let t_max = 20p

* binary search on the differential input, judged on the second decision
let low = -32e-3
let high = 32e-3
let trial = 0
while trial < 14
  let vid = 0.5*(low+high)
  let vp = vcm+vid/2
  let vn = vcm-vid/2
  alter vinp_dc dc = $&vp
  alter vinn_dc dc = $&vn
  tran $&t_max $&t_stop 0 $&t_max
  meas tran decision find v(out) at=$&t_check > /dev/null
  if decision > vsup/2
    let high = vid
  else
    let low = vid
  end
  destroy all
  let trial = trial+1
end
let offset = 0.5*(low+high)
let offset_mv = 1e3*offset

* decision time, 1 mV either side of the offset, input moved between strobes
let vp = vcm+offset/2
let vn = vcm-offset/2
alter vinp_dc dc = $&vp
alter vinn_dc dc = $&vn
alter @vinp_step[pulse] = [ -0.5e-3 0.5e-3 $&tclk 1n 1n $&tclk 2*tclk ]
alter @vinn_step[pulse] = [ 0.5e-3 -0.5e-3 $&tclk 1n 1n $&tclk 2*tclk ]
let t_stop = 4*tclk
tran $&t_max $&t_stop 0 $&t_max
let half = vsup/2
let t1 = 1.2*tclk
let t2 = 2.2*tclk
meas tran delay_rise trig v(clk) val=$&half rise=1 td=$&t1 targ v(out) val=$&half rise=1 td=$&t1 > /dev/null
meas tran delay_fall trig v(clk) val=$&half rise=1 td=$&t2 targ v(out) val=$&half fall=1 td=$&t2 > /dev/null
let decision_ns = 1e9*max(delay_rise, delay_fall)

if abs(offset) < 31e-3
  echo "cmp_offset_mv = $&offset_mv"
else
  echo "offset search hit its bound at $&offset_mv mV"
end
echo "cmp_decision_ns = $&decision_ns"
.endc
.end

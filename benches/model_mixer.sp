popmix model: switch conductance and the lo at the quad gates
.include cells/popmix.spice

.param f_lo=915e6
.csparam t_lo={1/f_lo}
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* lo path into the quad, rf and baseband held at the receiver's baseband level v_bb
.param a_emf=0 f_if=1e6 lo_start=0 tone_start=0
.include benches/receiver_sources.inc
xlochain lo_in_p lo_in_n php phn vdd 0 popmix_lo_chain
xwchain php phn 0 popmix_lo_chain_wires
xlofinal php phn lop lon vdd 0 popmix_lo_final
xquad rfp rfn lop lon bbp bbn 0 popmix_switch_quad
vbbp bbp 0 {v_bb}
vbbn bbn 0 {v_bb}

* one switch pair on its gate, 1 mV across each switch
vgate gate 0 0
vrf1 rf1p 0 {v_bb+1m}
vrf2 rf1n 0 {v_bb+1m}
vbb1 bb1p 0 {v_bb}
vbb2 bb1n 0 {v_bb}
xsweep rf1p rf1n gate 0 bb1p bb1n 0 popmix_switch_quad

.control
save v(lop) v(lon) i(vbb1) i(vbb2)
let tstop = 12 * t_lo
let tstart = 10 * t_lo
let tstep = t_lo / 1000
tran $&tstep $&tstop $&tstart $&tstep
linearize
set wr_singlescale
set wr_vecnames
wrdata model_gates.txt v(lop) v(lon)

dc vgate 0 $&vsup 0.01
let g = (i(vbb1) + i(vbb2)) / 2 / 1e-3
wrdata model_switch.txt g
.endc
.end

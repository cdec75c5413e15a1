popmix noise: double-sideband noise figure estimate from .noise on the on-state network
.include cells/popmix.spice

* sparse solver: klu gives wrong .noise results
.options sparse

* supply and bias
vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* 50 ohm differential source, 25 ohm a side at 290 K, coupled down to 10 khz
* ngspice 45 takes a resistor instance temperature relative to tnom (27 C), so temp=-10.15 gives
* 290 K. the control block checks the source noise against 4 k T0 R G^2 and prints nothing if it is off.
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 25 temp=-10.15
rsn sn an 25 temp=-10.15
csp ap wp 318n
csn an wn 318n

* wiring and contact resistance of the conducting switch on each side, which the capacitance-only
* extraction leaves out: the drawn quad's rsw with parasitics rc less that with c, worst corner (ss_hot)
rwp wp rfp 6.86
rwn wn rfn 6.86

* trim at mid-code, comparator clock low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

.control
op

* gain from the source emf (1 V differential) to the differential output
ac lin 1 1e6 1e6
let gain = mag(v(outp) - v(outn))

* output noise density at 1 MHz
noise v(outp, outn) vsp lin 1 1e6 1e6 1
setplot noise1
let s_out = onoise_spectrum ^ 2
let kt0 = 1.380649e-23 * 290
let s_source = 4 * kt0 * 50 * ac1.gain ^ 2
let f = s_out / ((8 / pi ^ 2) * s_source)
let nf_dsb_db = 10 * log10(f)

* source resistors at 290 K within 1%, and the poly feedback resistor noisy
let source_ratio = (onoise_rsp ^ 2 + onoise_rsn ^ 2) / s_source
let rf_noise = onoise_r.x1.xbb.xr1.rbody
print source_ratio rf_noise
if abs(source_ratio - 1) lt 0.01
  if rf_noise gt 1e-9
    print nf_dsb_db
  else
    echo "poly resistors make no noise"
  end
else
  echo "source resistor noise is not at 290 K"
end
rusage all
.endc
.end

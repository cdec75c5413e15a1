popmix model: baseband passives, ota gain and noise on the on-state network
.include cells/popmix.spice

* sparse solver: klu gives wrong .noise results
.options sparse

vdd vdd 0 {vdd}
iib vdd ibias 50u

* lo static, so that one switch pair conducts
vlop lo_in_p 0 {vdd}
vlon lo_in_n 0 0

* trim at mid-code, comparator clock low
vt5 trim5 0 {vdd}
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrefresh trim_refresh 0 0
vclk cmp_clk 0 0

* 50 ohm differential source coupled down to 10 khz
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp ap 25
rsn sn an 25
csp ap rfp 318n
csn an rfn 318n
x1 rfp rfn lo_in_p lo_in_n outp outn trim0 trim1 trim2 trim3 trim4 trim5 trim_refresh cmp_clk cmp ibias vdd 0 popmix

* baseband cell alone: inputs driven in antiphase, outputs held
vbbp bb3p 0 dc 0.5 ac 1
vbbn bb3n 0 dc 0.5 ac 1 180
voutp out3p 0 0.5
voutn out3n 0 0.5
xbb3 bb3p bb3n out3p out3n 0 popmix_baseband

.control
op
let bb_dc = (v(x1.bbp) + v(x1.bbn)) / 2
echo "bb_dc = $&bb_dc"

* ota gain across its inputs, emf to output gain, baseband cell admittances
ac lin 1 1e6 1e6
let ota_re = real((v(outp) - v(outn)) / (v(x1.bbp) - v(x1.bbn)))
let ota_im = imag((v(outp) - v(outn)) / (v(x1.bbp) - v(x1.bbn)))
let gain_on = mag(v(outp) - v(outn))
let w = 2 * pi * 1e6
let y_rf1 = i(voutn)
let y_rf2 = -i(voutp)
let rf1_ohm = 1 / real(y_rf1)
let rf2_ohm = 1 / real(y_rf2)
let cf1_pf = 1e12 * imag(y_rf1) / w
let cf2_pf = 1e12 * imag(y_rf2) / w
let cbb1_pf = 1e12 * (imag(-i(vbbp)) - imag(y_rf1)) / w
let cbb2_pf = 1e12 * (imag(i(vbbn)) - imag(y_rf2)) / w
ac lin 1 1e3 1e3
let ota_dc = mag((v(outp) - v(outn)) / (v(x1.bbp) - v(x1.bbn)))
echo "ota_re = $&ac1.ota_re"
echo "ota_im = $&ac1.ota_im"
echo "ota_dc = $&ota_dc"
echo "gain_on = $&ac1.gain_on"
echo "rf1_ohm = $&ac1.rf1_ohm"
echo "rf2_ohm = $&ac1.rf2_ohm"
echo "cf1_pf = $&ac1.cf1_pf"
echo "cf2_pf = $&ac1.cf2_pf"
echo "cbb1_pf = $&ac1.cbb1_pf"
echo "cbb2_pf = $&ac1.cbb2_pf"

* output noise density at 1 MHz
noise v(outp, outn) vsp lin 1 1e6 1e6 1
let onoise_v = onoise_spectrum
echo "onoise_v = $&onoise_v"

.endc
.end

popmix trim dac: code sweep into held baseband nodes

.param t_code=100n
.param t_edge=1n
.csparam tcode={t_code}
.csparam vsup={vdd}

vdd vdd 0 {vdd}

* bias cell from the 50 uA bench current, its ota output parked at vdd
iib vdd ibias 50u
xbias ibias vcm vdd itrim vdd 0 popmix_bias

* counting code, one code per t_code
vt0 trim0 0 pulse(0 {vdd} {1*t_code} {t_edge} {t_edge} {1*t_code-t_edge} {2*t_code})
vt1 trim1 0 pulse(0 {vdd} {2*t_code} {t_edge} {t_edge} {2*t_code-t_edge} {4*t_code})
vt2 trim2 0 pulse(0 {vdd} {4*t_code} {t_edge} {t_edge} {4*t_code-t_edge} {8*t_code})
vt3 trim3 0 pulse(0 {vdd} {8*t_code} {t_edge} {t_edge} {8*t_code-t_edge} {16*t_code})
vt4 trim4 0 pulse(0 {vdd} {16*t_code} {t_edge} {t_edge} {16*t_code-t_edge} {32*t_code})
vt5 trim5 0 pulse(0 {vdd} {32*t_code} {t_edge} {t_edge} {32*t_code-t_edge} {64*t_code})
vrefresh refresh 0 0

* ota inputs held at the common mode
vbbp bbp 0 0.5
vbbn bbn 0 0.5

xdac trim0 trim1 trim2 trim3 trim4 trim5 refresh bbp bbn itrim vdd 0 popmix_trim_dac
xwire bbp bbn 0 popmix_trim_dac_wires

.include cells/popmix.spice

* gear integration. Trapezoidal ringing in the currents of the held nodes would read as inl.
.option method=gear

.control
save i(vbbp) i(vbbn)
let tstop = 64*tcode
let tmax = tcode/50
tran $&tmax $&tstop 0 $&tmax

* currents into each node, averaged over the second half of every code
let diff = vector(64)
let common = vector(64)
let code = 0
while code < 64
  let t1 = (code+0.5)*tcode
  let t2 = (code+0.95)*tcode
  meas tran ip avg i(vbbp) from=$&t1 to=$&t2 > /dev/null
  meas tran in avg i(vbbn) from=$&t1 to=$&t2 > /dev/null
  let diff[code] = ip-in
  let common[code] = 0.5*(ip+in)
  let code = code+1
end

* endpoint line
let lsb = (diff[63]-diff[0])/63
let inl = (diff-diff[0]-lsb*vector(64))/lsb
let inl_max = vecmax(abs(inl))
let cm_max = vecmax(abs(common))
let lsb_ua = 1e6*lsb
let range_ua = 0.5e6*(diff[63]-diff[0])
let cm_ua = 1e6*cm_max

echo "dac_lsb_ua = $&lsb_ua"
echo "dac_range_ua = $&range_ua"
echo "dac_cm_ua = $&cm_ua"
echo "dac_inl_lsb = $&inl_max"

* each bit against code 0, for the model
let code0_ua = 1e6*diff[0]
echo "dac_code0_ua = $&code0_ua"
let bit0_ua = 1e6*(diff[1]-diff[0])
let bit1_ua = 1e6*(diff[2]-diff[0])
let bit2_ua = 1e6*(diff[4]-diff[0])
let bit3_ua = 1e6*(diff[8]-diff[0])
let bit4_ua = 1e6*(diff[16]-diff[0])
let bit5_ua = 1e6*(diff[32]-diff[0])
echo "dac_bit0_ua = $&bit0_ua"
echo "dac_bit1_ua = $&bit1_ua"
echo "dac_bit2_ua = $&bit2_ua"
echo "dac_bit3_ua = $&bit3_ua"
echo "dac_bit4_ua = $&bit4_ua"
echo "dac_bit5_ua = $&bit5_ua"
.endc
.end

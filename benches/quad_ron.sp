popmix switch quad: on-resistance of each switch at the baseband common mode

.param itest=100u
.csparam itest={itest}

* lop high: switches 1 (rfp to bbp) and 2 (rfn to bbn) on
vdd vdd 0 {vdd}
vbbp1 bbp1 0 0.5
vbbn1 bbn1 0 0.5
irfp1 0 rfp1 {itest}
irfn1 0 rfn1 {itest}
xlop rfp1 rfn1 vdd 0 bbp1 bbn1 0 popmix_switch_quad

* lon high: switches 3 (rfp to bbn) and 4 (rfn to bbp) on
vbbp2 bbp2 0 0.5
vbbn2 bbn2 0 0.5
irfp2 0 rfp2 {itest}
irfn2 0 rfn2 {itest}
xlon rfp2 rfn2 0 vdd bbp2 bbn2 0 popmix_switch_quad

.control
op
let r1 = (v(rfp1) - v(bbp1)) / itest
let r2 = (v(rfn1) - v(bbn1)) / itest
let r3 = (v(rfp2) - v(bbn2)) / itest
let r4 = (v(rfn2) - v(bbp2)) / itest
let rsw = max(max(r1, r2), max(r3, r4))
let rmin = min(min(r1, r2), min(r3, r4))

* an open or shorted switch prints no figure
if rmin > 1 and rsw < 1e3
  echo "rsw_ohm = $&rsw"
end
rusage all
.endc
.end

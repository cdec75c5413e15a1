* loop gains of the ota by current injection, with no cut
* each loop gain is minus the product of a forward gain, from a current injected at the gate node,
* and a return, from a current injected at the outputs. the gates are those of the input pair
* (inp, inn) for the differential loop and of the common-mode sense pair (cms) for the
* common-mode loop. the bench names these nodes and places the sources iinp, iinn, icms, ioutp and
* ioutn, which carry no dc, so the operating point is that of the closed loops.
* the margin is the smaller of those at the first and at the last falling crossing, because the
* miller zero can lift the differential gain back above 0 dB near 250 MHz. a crossing that is not
* found prints no margin.

.control
op

* differential: forward from the inputs, return from the outputs
alter iinp acmag=1
alter iinn acmag=1
alter iinn acphase=180
ac dec 40 1e4 2e9
let dm_forward = (v(outp) - v(outn)) / (v($inp) - v($inn))
alter iinp acmag=0
alter iinn acmag=0
alter ioutp acmag=1
alter ioutn acmag=1
alter ioutn acphase=180
ac dec 40 1e4 2e9
let dm_return = (v($inp) - v($inn)) / (v(outp) - v(outn))
let dm_loop = -1 * ac1.dm_forward * dm_return
let dm_db = db(dm_loop)
let dm_ph = 180 / pi * cph(dm_loop)
meas ac dm_dc_db find dm_db at=1e4
let dm_fc1 = -1
let dm_fc2 = -1
meas ac dm_fc1 when dm_db=0 fall=1
meas ac dm_fc2 when dm_db=0 fall=last
if dm_fc1 > 0 and dm_fc2 > 0
  meas ac dm_phase1 find dm_ph at=dm_fc1
  meas ac dm_phase2 find dm_ph at=dm_fc2
  * phase taken into (-360, 0], so that a loop with positive feedback at dc gives no margin
  let dm_pm1 = 180 + dm_phase1 - 360 * ceil(dm_phase1 / 360)
  let dm_pm2 = 180 + dm_phase2 - 360 * ceil(dm_phase2 / 360)
  let dm_pm_deg = dm_pm1
  if dm_pm2 < dm_pm1
    let dm_pm_deg = dm_pm2
  end
  print dm_pm_deg
end

* common mode: return from the outputs driven together, forward from the sense node
alter ioutn acphase=0
ac dec 40 1e4 2e9
let cm_return = v($cms) / ((v(outp) + v(outn)) / 2)
alter ioutp acmag=0
alter ioutn acmag=0
alter icms acmag=1
ac dec 40 1e4 2e9
let cm_forward = ((v(outp) + v(outn)) / 2) / v($cms)
let cm_loop = -1 * cm_forward * ac3.cm_return
let cm_db = db(cm_loop)
let cm_ph = 180 / pi * cph(cm_loop)
meas ac cm_dc_db find cm_db at=1e4
let cm_fc1 = -1
let cm_fc2 = -1
meas ac cm_fc1 when cm_db=0 fall=1
meas ac cm_fc2 when cm_db=0 fall=last
if cm_fc1 > 0 and cm_fc2 > 0
  meas ac cm_phase1 find cm_ph at=cm_fc1
  meas ac cm_phase2 find cm_ph at=cm_fc2
  let cm_pm1 = 180 + cm_phase1 - 360 * ceil(cm_phase1 / 360)
  let cm_pm2 = 180 + cm_phase2 - 360 * ceil(cm_phase2 / 360)
  let cm_pm_deg = cm_pm1
  if cm_pm2 < cm_pm1
    let cm_pm_deg = cm_pm2
  end
  print cm_pm_deg
end
rusage all
.endc

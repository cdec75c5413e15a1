popmix ota_loop: common-mode and differential loop gain of the ota alone with a fixed feedback network

* supply, bias and common-mode reference
vdd vdd 0 {vdd}
* 48 uA, as popmix_bias gives it
iiota iota 0 48u
vref ref 0 0.5
* 16 kohm, the thevenin resistance of the vcm divider in popmix_bias
rref ref vcm 16k

* feedback network, as in popmix_baseband
xrfp bbp outn 0 sky130_fd_pr__res_high_po w=2.85 l=7.5 m=1 mult=1
xrfn bbn outp 0 sky130_fd_pr__res_high_po w=2.85 l=7.5 m=1 mult=1
xcfp bbp outn sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=5 mult=5
xcfn bbn outp sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=5 mult=5
xcbp bbp 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11
xcbn bbn 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=11 mult=11

* 50 ohm differential source, 25 ohm a side, 100 pF coupling
vsp sp 0 0
vsn sn 0 0
rsp sp ap 25
rsn sn an 25
csp ap bbp 100p
csn an bbn 100p

x1 bbp bbn outp outn vcm iota vdd 0 popmix_ota

* injection points of the loop-gain measurement
iinp 0 bbp dc 0 ac 0
iinn 0 bbn dc 0 ac 0
icms 0 x1.cms dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
set inp = bbp
set inn = bbn
set cms = x1.cms
.endc
.include benches/loop_gain.inc
.end

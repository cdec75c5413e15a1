popmix lo final inverters: crossing and edges into the switch quad gates at 928 MHz

.param f_lo=928e6
.param t_edge=40p
.param rsrc=300
.csparam flo={f_lo}
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vmid mid 0 0.5

* phases from the bench: 40 ps source edges behind 300 ohm give php and phn the 100 to 130 ps
* edges that the lo chain's drivers give them at tt
vphp sp 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
vphn sn 0 pulse({vdd} 0 0 {t_edge} {t_edge} {0.5/f_lo-t_edge} {1/f_lo})
rphp sp php {rsrc}
rphn sn phn {rsrc}

xdut php phn lop lon vdd 0 popmix_lo_final

* two switch gates on each phase, channels held at the baseband common mode
xlop1 mid lop mid 0 sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xlop2 mid lop mid 0 sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xlon1 mid lon mid 0 sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1
xlon2 mid lon mid 0 sky130_fd_pr__nfet_01v8 w=76 l=0.15 nf=16 ad=11.02 as=12.3975 pd=80.64 ps=90.72 nrd=0.00382 nrs=0.00382 sa=0 sb=0 sd=0 m=1 mult=1

* gate wiring of the drawn switch quad, from its extraction: to vss, to the rf and
* baseband nets (lumped at mid) and between the phases
clop lop 0 9.3f
clon lon 0 9.2f
clopmid lop mid 16.9f
clonmid lon mid 17.3f
clolo lop lon 4.3f

.control
save v(lop) v(lon)
let period = 1/flo
let tstop = 21*period
tran 1p $&tstop 0 2p
let t0 = 16*period
let low = 0.1*vsup
let high = 0.9*vsup

* worst crossing over eight crossings after settling, both directions
* a measure that fails leaves its old value, so each starts from -1 and is checked
let cross = 0
let failed = 0
let k = 1
while k <= 8
  let tx = -1
  let vx = -1
  meas tran tx when v(lop)=v(lon) cross=$&k td=$&t0 > /dev/null
  if tx > 0
    meas tran vx find v(lop) at=$&tx > /dev/null
  end
  if vx <= 0
    let failed = 1
  end
  if vx > cross
    let cross = vx
  end
  let k = k + 1
end

* 10 to 90 percent edges
let epr = -1
let epf = -1
let enr = -1
let enf = -1
meas tran epr trig v(lop) val=$&low rise=1 td=$&t0 targ v(lop) val=$&high rise=1 td=$&t0 > /dev/null
meas tran epf trig v(lop) val=$&high fall=1 td=$&t0 targ v(lop) val=$&low fall=1 td=$&t0 > /dev/null
meas tran enr trig v(lon) val=$&low rise=1 td=$&t0 targ v(lon) val=$&high rise=1 td=$&t0 > /dev/null
meas tran enf trig v(lon) val=$&high fall=1 td=$&t0 targ v(lon) val=$&low fall=1 td=$&t0 > /dev/null
if min(min(epr, epf), min(enr, enf)) <= 0
  let failed = 1
end
let edge = 1e12*max(max(abs(epr), abs(epf)), max(abs(enr), abs(enf)))

if failed = 0
  echo "cross_v = $&cross"
  echo "edge_ps = $&edge"
end
rusage all
.endc
.end

mimcapdelta model parameters of both OTAs with their p2 loads

.include ../ota1_p2.inc
.include ota2_p2.inc

* supplies, references, bias
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
iib ibias 0 500n
xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias

* phase p2, chopper straight, d = 1
vhi hi 0 {vdd}
vlo lo 0 0

* balanced test sources at the broken loops
vt1p t1p 0 dc 0 ac 0.5
vt1n t1n 0 dc 0 ac -0.5
vt2p t2p 0 dc 0 ac 0.5
vt2n t2n 0 dc 0 ac -0.5
vcg1 cmg1 vbcm1 dc 0
vcg2 cmg2 vbcm2 dc 0
.csparam vcmc={vcm}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
* hold each sink gate where its output common mode sits at vcm
dc vcg1 -0.15 0.15 0.001
let ocm1 = (v(y1p) + v(y1n)) / 2
meas dc vstar1 when ocm1=$&vcmc
let low1 = vstar1 - 0.001
let high1 = vstar1 + 0.001
dc vcg1 $&low1 $&high1 0.00001
let ocm1 = (v(y1p) + v(y1n)) / 2
meas dc vfine1 when ocm1=$&vcmc
set hold1 = "$&vfine1"
alter vcg1 dc=$&vfine1
dc vcg2 -0.15 0.15 0.001
let ocm2 = (v(y2p) + v(y2n)) / 2
meas dc vstar2 when ocm2=$&vcmc
let low2 = vstar2 - 0.001
let high2 = vstar2 + 0.001
dc vcg2 $&low2 $&high2 0.00001
let ocm2 = (v(y2p) + v(y2n)) / 2
meas dc vfine2 when ocm2=$&vcmc
set hold2 = "$&vfine2"
alter vcg2 dc=$&vfine2
echo "ota1_hold_v = $hold1"
echo "ota2_hold_v = $hold2"

* return ratios and open-loop gains
ac dec 20 1k 1g
let t1 = -(v(vg1p) - v(vg1n)) / (v(c1p) - v(c1n))
let a1 = (v(y1p) - v(y1n)) / (v(c1p) - v(c1n))
let t2 = -(v(vg2p) - v(vg2n)) / (v(i2p) - v(i2n))
let a2 = (v(y2p) - v(y2n)) / (v(i2p) - v(i2n))
wrdata ota_ac.txt t1 a1 t2 a2

.endc
.end

mimcapdelta model parameters: slew and swing of both OTAs into their p2 loads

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

* input steps of 0.1 V differential, far past the linear range, each way in turn
vs1p s1p vcm dc 0 pwl(0 0 0.2u 0 0.202u 0.05 3u 0.05 3.002u -0.05 6u -0.05 6.002u 0.05)
vs1n s1n vcm dc 0 pwl(0 0 0.2u 0 0.202u -0.05 3u -0.05 3.002u 0.05 6u 0.05 6.002u -0.05)
vs2p s2p vcm dc 0 pwl(0 0 0.2u 0 0.202u 0.05 3u 0.05 3.002u -0.05 6u -0.05 6.002u 0.05)
vs2n s2n vcm dc 0 pwl(0 0 0.2u 0 0.202u -0.05 3u -0.05 3.002u 0.05 6u 0.05 6.002u -0.05)

* OTA 1 between its choppers, inputs driven
xchi s1p s1n oi1p oi1n hi lo vdd vss chopper
xota1 oi1p oi1n oo1p oo1n cms1 cmg1 vcm ibias vbpc vbn1 vbnc vbcm1 lo hi hi lo lo hi vdd vss ota
xcho oo1p oo1n y1n y1p hi lo vdd vss chopper

* first integrator network as in p2: Cint1, then Cs1 on the references
xci1p vg1p y1p cint1
xci1n vg1n y1n cint1
xtg1p tp1 vg1p hi lo vdd vss tgate
xtg1n tn1 vg1n hi lo vdd vss tgate
xtc1p tp1 vcm lo hi vdd vss tgate
xtc1n tn1 vcm lo hi vdd vss tgate
xcsa1 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa2 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa3 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa4 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsb1 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb2 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb3 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb4 tn1 bn1 cap_cmim w=12.86u l=12.86u
xdac1p bp1 vrefp vrefn vcm lo lo lo hi vdd vss dacsw
xdac1n bn1 vrefp vrefn vcm hi hi lo hi vdd vss dacsw
xin1p bp1 vcm lo hi vdd vss tgate
xin1n bn1 vcm lo hi vdd vss tgate
xrs1p vg1p y1p lo hi vdd vss tgate
xrs1n vg1n y1n lo hi vdd vss tgate
* wiring of the drawn integrator 1 outside OTA 1 (make layout)
.include ../../build/layout/integrator1_wires.inc
* next stage: Cs2 bottom-plate switch open in p2
xs2p y1p bs2p lo hi vdd vss tgate
xs2n y1n bs2n lo hi vdd vss tgate
cs2p bs2p vcm 0.5p
cs2n bs2n vcm 0.5p

* OTA 2, inputs driven
xota2 s2p s2n y2n y2p cms2 cmg2 vcm vbp2 vbpc vbn2 vbnc vbcm2 lo hi hi lo lo hi vdd vss ota

* second integrator network as in p2: Cint2, then Cs2 and Cdac2
xci2p vg2p y2p cint2
xci2n vg2n y2n cint2
xtg2p tp2 vg2p hi lo vdd vss tgate
xtg2n tn2 vg2n hi lo vdd vss tgate
xtc2p tp2 vcm lo hi vdd vss tgate
xtc2n tn2 vcm lo hi vdd vss tgate
xcsc1 tp2 bp2 cap_cmim w=12.86u l=12.86u
xcsc2 tp2 bp2 cap_cmim w=12.86u l=12.86u
xcsd1 tn2 bn2 cap_cmim w=12.86u l=12.86u
xcsd2 tn2 bn2 cap_cmim w=12.86u l=12.86u
xzp bp2 vcm hi lo vdd vss tgate
xzn bn2 vcm hi lo vdd vss tgate
xcdp tp2 bdp cap_cmim w=11.5u l=11.5u
xcdn tn2 bdn cap_cmim w=11.5u l=11.5u
xdac2p bdp vrefp vrefn vcm lo lo lo hi vdd vss dacsw
xdac2n bdn vrefp vrefn vcm hi hi lo hi vdd vss dacsw
xrs2p vg2p y2p lo hi vdd vss tgate
xrs2n vg2n y2n lo hi vdd vss tgate
* integrator 2 wire loads as in its schematic
xwvg2p vg2p vss cparasitic c=40f
xwvg2n vg2n vss cparasitic c=40f
xwy2p y2p vss cparasitic c=40f
xwy2n y2n vss cparasitic c=40f
* comparator precharged as in p2
xcmp y2p y2n lo hi dout doutb vdd vss comparator

* DC paths of the floating virtual grounds, far slower than the steps
rvg1p vg1p vcm 1g
rvg1n vg1n vcm 1g
rvg2p vg2p vcm 1g
rvg2n vg2n vcm 1g

* common-mode loops broken, sink gates held at cmg
vcg1 cmg1 vbcm1 dc 0
vcg2 cmg2 vbcm2 dc 0
rcs1 cms1 cmg1 1t
rcs2 cms2 cmg2 1t
.csparam vcmc={vcm}

.subckt cint1 a b
x1 a b cap_cmim w=12.86u l=12.86u
x2 a b cap_cmim w=12.86u l=12.86u
x3 a b cap_cmim w=12.86u l=12.86u
x4 a b cap_cmim w=12.86u l=12.86u
x5 a b cap_cmim w=12.86u l=12.86u
x6 a b cap_cmim w=12.86u l=12.86u
x7 a b cap_cmim w=12.86u l=12.86u
x8 a b cap_cmim w=12.86u l=12.86u
x9 a b cap_cmim w=12.86u l=12.86u
x10 a b cap_cmim w=12.86u l=12.86u
x11 a b cap_cmim w=12.86u l=12.86u
x12 a b cap_cmim w=12.86u l=12.86u
x13 a b cap_cmim w=12.86u l=12.86u
x14 a b cap_cmim w=12.86u l=12.86u
x15 a b cap_cmim w=12.86u l=12.86u
x16 a b cap_cmim w=12.86u l=12.86u
x17 a b cap_cmim w=12.86u l=12.86u
x18 a b cap_cmim w=12.86u l=12.86u
x19 a b cap_cmim w=12.86u l=12.86u
x20 a b cap_cmim w=12.86u l=12.86u
.ends

.subckt cint2 a b
x1 a b cap_cmim w=12.86u l=12.86u
x2 a b cap_cmim w=12.86u l=12.86u
x3 a b cap_cmim w=12.86u l=12.86u
x4 a b cap_cmim w=12.86u l=12.86u
.ends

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

* DC transfer of each OTA, for the swing at which its gain halves
dc vs1p -0.01 0.01 0.00001
let y1 = v(y1p) - v(y1n)
wrdata ota1_dc.txt y1
dc vs2p -0.01 0.01 0.00001
let y2 = v(y2p) - v(y2n)
wrdata ota2_dc.txt y2

* slew both ways and hold at each end
tran 1n 9u 0 2n
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata ota_step.txt y1 y2
.endc
.end

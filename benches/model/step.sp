mimcapdelta model parameters: small-signal settling of both integrators in p2

* supplies, references, bias
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
iib ibias 0 500n
xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias

* phase p2, chopper straight, d = 1
vhi hi 0 {vdd}
vlo lo 0 0

* DAC references of each integrator, moved 10 mV apart each side at 0.2 us
* The 20 mV step puts about 4 mV on either output, small enough that neither OTA slews.
vr1p r1p 0 pwl(0 {vrefp} 0.2u {vrefp} 0.201u {vrefp+0.01})
vr1n r1n 0 pwl(0 {vrefn} 0.2u {vrefn} 0.201u {vrefn-0.01})
vr2p r2p 0 pwl(0 {vrefp} 0.2u {vrefp} 0.201u {vrefp+0.01})
vr2n r2n 0 pwl(0 {vrefn} 0.2u {vrefn} 0.201u {vrefn-0.01})

* OTA 1 between its choppers, closed on its virtual grounds
xchi vg1p vg1n oi1p oi1n hi lo vdd vss chopper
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
xdac1p bp1 r1p r1n vcm lo lo lo hi vdd vss dacsw
xdac1n bn1 r1p r1n vcm hi hi lo hi vdd vss dacsw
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

* OTA 2 closed on its virtual grounds
xota2 vg2p vg2n y2n y2p cms2 cmg2 vcm vbp2 vbpc vbn2 vbnc vbcm2 lo hi hi lo lo hi vdd vss ota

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
xdac2p bdp r2p r2n vcm lo lo lo hi vdd vss dacsw
xdac2n bdn r2p r2n vcm hi hi lo hi vdd vss dacsw
xrs2p vg2p y2p lo hi vdd vss tgate
xrs2n vg2n y2n lo hi vdd vss tgate
* integrator 2 wire loads as in its schematic
xwvg2p vg2p vss cparasitic c=40f
xwvg2n vg2n vss cparasitic c=40f
xwy2p y2p vss cparasitic c=40f
xwy2n y2n vss cparasitic c=40f
* comparator precharged as in p2
xcmp y2p y2n lo hi dout doutb vdd vss comparator

* DC feedback across each integrating capacitor, 5 ms with Cint1 and 1 ms with Cint2
rfb1p y1p vg1p 1g
rfb1n y1n vg1n 1g
rfb2p y2p vg2p 1g
rfb2n y2n vg2n 1g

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

* settle both integrators after the reference step
* Tighten the tolerance for the transient alone, because the fit ends 120 uV (3% of a
* 4 mV step) from the final value on nodes near 0.6 V. The common-mode searches above
* keep the project's tolerance, under which they run in seconds instead of minutes.
option reltol=1e-5
tran 0.1n 2.2u 0 0.5n
let y1 = v(y1p) - v(y1n)
let y2 = v(y2p) - v(y2n)
wrdata ota_settle.txt y1 y2
.endc
.end

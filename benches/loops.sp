mimcapdelta OTA loops with their integrating loads in p2

.options reltol=1e-4

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.csparam vcmc={vcm}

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

.include ota1_p2.inc
vt1p t1p 0 dc 0 ac 0.5
vt1n t1n 0 dc 0 ac -0.5
vcg1 cmg1 vbcm1 dc 0 ac 0

* second integrator network: Cs2 and Cdac2 on vcm and the references, Cint2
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
xtc2p tp2 vcm lo hi vdd vss tgate
xtc2n tn2 vcm lo hi vdd vss tgate
xtg2p tp2 vg2p hi lo vdd vss tgate
xtg2n tn2 vg2n hi lo vdd vss tgate
xci2p vg2p y2p cint2
xci2n vg2n y2n cint2
xrs2p vg2p y2p lo hi vdd vss tgate
xrs2n vg2n y2n lo hi vdd vss tgate
* integrator 2 wire loads as in its schematic
xwvg2p vg2p vss cparasitic c=40f
xwvg2n vg2n vss cparasitic c=40f
xwy2p y2p vss cparasitic c=40f
xwy2n y2n vss cparasitic c=40f
* comparator precharged as in p2, clk low
xcmp y2p y2n lo hi dout doutb vdd vss comparator

* OTA 2, loop broken at its inputs
ldm2p vg2p i2p 1e12
ldm2n vg2n i2n 1e12
cdm2p i2p t2p 1
cdm2n i2n t2n 1
vt2p t2p 0 dc 0 ac 0.5
vt2n t2n 0 dc 0 ac -0.5
xota2 i2p i2n y2n y2p cms2 cmg2 vcm vbp2 vbpc vbn2 vbnc vbcm2 lo hi hi lo lo hi vdd vss ota
lfb2p y2p vg2p 1e12
lfb2n y2n vg2n 1e12
vcg2 cmg2 vbcm2 dc 0 ac 0
lcs2 cms2 cmg2 1e12
xrg2a rd2 cms2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xrg2b rd2 cms2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
vrd2 rd2 0 0.2

* OTA 1 copy with its outputs held, for its transconductance
vg1s gi1p gi1n dc 0 ac 1
vg1c gi1n 0 {vcm}
xotag gi1p gi1n go1p go1n cmsg cmg1 vcm ibias vbpc vbn1 vbnc vbcm1 lo hi hi lo lo hi vdd vss ota
vgop go1p 0 {vcm}
vgon go1n 0 {vcm}

.subckt cint2 a b
x1 a b cap_cmim w=12.86u l=12.86u
x2 a b cap_cmim w=12.86u l=12.86u
x3 a b cap_cmim w=12.86u l=12.86u
x4 a b cap_cmim w=12.86u l=12.86u
.ends

.control
* hold each sink gate where its output common mode sits at vcm, searching from its bias replica
dc vcg1 -0.15 0.15 0.001
let ocm1 = (v(y1p) + v(y1n)) / 2
meas dc vstar1 when ocm1=$&vcmc
let low1 = vstar1 - 0.001
let high1 = vstar1 + 0.001
dc vcg1 $&low1 $&high1 0.00001
let ocm1 = (v(y1p) + v(y1n)) / 2
meas dc vfine1 when ocm1=$&vcmc
set held1 = "$&vfine1"
alter vcg1 dc=$&vfine1
dc vcg2 -0.15 0.15 0.001
let ocm2 = (v(y2p) + v(y2n)) / 2
meas dc vstar2 when ocm2=$&vcmc
let low2 = vstar2 - 0.001
let high2 = vstar2 + 0.001
dc vcg2 $&low2 $&high2 0.00001
let ocm2 = (v(y2p) + v(y2n)) / 2
meas dc vfine2 when ocm2=$&vcmc
set held2 = "$&vfine2"
alter vcg2 dc=$&vfine2
echo "ota1_cmfb_offset_v = $held1"
echo "ota2_cmfb_offset_v = $held2"

op
let ota1_out_cm = (v(y1p) + v(y1n)) / 2
let ota2_out_cm = (v(y2p) + v(y2n)) / 2
echo "ota1_out_cm = $&ota1_out_cm"
echo "ota2_out_cm = $&ota2_out_cm"

* differential loops, common-mode drive off
* The sweeps start at 1 kHz because switch leakage at 70 C puts a pole of the integrating network near 1 Hz.
ac dec 20 1k 1g
set wr_vecnames
set wr_singlescale
let t = -(v(vg1p) - v(vg1n)) / (v(c1p) - v(c1n))
wrdata ota1_dm.txt t
let t = -(v(vg2p) - v(vg2n)) / (v(i2p) - v(i2n))
wrdata ota2_dm.txt t

* feedback factor and effective load of OTA 1 at 1 kHz
let fb = mag((v(vg1p) - v(vg1n)) / (v(y1p) - v(y1n)))
meas ac beta find fb at=1k
let gm1 = mag(i(vgop) - i(vgon)) * 1e6
meas ac gm1_us find gm1 at=1k
let gain1 = mag((v(y1p) - v(y1n)) / (v(c1p) - v(c1n)))
meas ac fu_open when gain1=1
let load1 = gm1_us / (2 * pi * fu_open) * 1e6
echo "ota1_gm_us = $&gm1_us"
echo "ota1_load_pf = $&load1"

* common-mode loops, differential drive off
alter @vt1p[acmag]=0
alter @vt1n[acmag]=0
alter @vt2p[acmag]=0
alter @vt2n[acmag]=0
alter @vg1s[acmag]=0
alter @vcg1[acmag]=1
alter @vcg2[acmag]=1
ac dec 20 1k 1g
let t = -v(cms1) / v(cmg1)
wrdata ota1_cm.txt t
let t = -v(cms2) / v(cmg2)
wrdata ota2_cm.txt t
.endc
.end

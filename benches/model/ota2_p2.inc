* second integrator in p2 around OTA 2, loop broken for tests, comparator load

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

* OTA 2, loop broken at its inputs and driven at t2p, t2n
ldm2p vg2p i2p 1e12
ldm2n vg2n i2n 1e12
cdm2p i2p t2p 1
cdm2n i2n t2n 1
xota2 i2p i2n y2n y2p cms2 cmg2 vcm vbp2 vbpc vbn2 vbnc vbcm2 lo hi hi lo lo hi vdd vss ota

* DC feedback that the AC sweep does not see
lfb2p y2p vg2p 1e12
lfb2n y2n vg2n 1e12

* common-mode loop broken between sense node and sink gates, sink gates driven at cmg2
lcs2 cms2 cmg2 1e12
xrg2a rd2 cms2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xrg2b rd2 cms2 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
vrd2 rd2 0 0.2

.subckt cint2 a b
x1 a b cap_cmim w=12.86u l=12.86u
x2 a b cap_cmim w=12.86u l=12.86u
x3 a b cap_cmim w=12.86u l=12.86u
x4 a b cap_cmim w=12.86u l=12.86u
.ends

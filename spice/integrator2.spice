* second integrator
.subckt integrator2 y1p y1n vrefp vrefn vcm y2p y2n vbp vbpc vbn vbnc vbcm
+ p1 p1b p2 p2b p1d p1db p2d p2db irst irstb prst prstb dpu_b dpd dnu_b dnd dz dzb vdd vss

* sampling capacitor, two 250 fF units a side
xcs1p tp bsp cap_cmim w=12.86u l=12.86u
xcs2p tp bsp cap_cmim w=12.86u l=12.86u
xcs1n tn bsn cap_cmim w=12.86u l=12.86u
xcs2n tn bsn cap_cmim w=12.86u l=12.86u
xsmp bsp y1p p1d p1db vdd vss tgate
xsmn bsn y1n p1d p1db vdd vss tgate
xzrp bsp vcm p2d p2db vdd vss tgate
xzrn bsn vcm p2d p2db vdd vss tgate

* DAC capacitor, 200 fF a side
xcdp tp bdp cap_cmim w=11.5u l=11.5u
xcdn tn bdn cap_cmim w=11.5u l=11.5u
xdzp bdp vcm p1d p1db vdd vss tgate
xdzn bdn vcm p1d p1db vdd vss tgate
xdacp bdp vrefp vrefn vcm dpu_b dpd dz dzb vdd vss dacsw
xdacn bdn vrefp vrefn vcm dnu_b dnd dz dzb vdd vss dacsw

* top-plate switches
xtcp tp vcm p1 p1b vdd vss tgate
xtcn tn vcm p1 p1b vdd vss tgate
xtgp tp vgp p2 p2b vdd vss tgate
xtgn tn vgn p2 p2b vdd vss tgate

* integrating capacitor, four units a side
xcip1 vgp y2p cap_cmim w=12.86u l=12.86u
xcip2 vgp y2p cap_cmim w=12.86u l=12.86u
xcip3 vgp y2p cap_cmim w=12.86u l=12.86u
xcip4 vgp y2p cap_cmim w=12.86u l=12.86u
xcin1 vgn y2n cap_cmim w=12.86u l=12.86u
xcin2 vgn y2n cap_cmim w=12.86u l=12.86u
xcin3 vgn y2n cap_cmim w=12.86u l=12.86u
xcin4 vgn y2n cap_cmim w=12.86u l=12.86u

* integrator reset
xrsp vgp y2p irst irstb vdd vss tgate
xrsn vgn y2n irst irstb vdd vss tgate

* OTA, unchopped
xota vgp vgn y2n y2p cm cm vcm vbp vbpc vbn vbnc vbcm p1 p1b p2 p2b prst prstb vdd vss ota

* wire loads, estimated from the extraction of the drawn integrator 1 (about 100 fF
* on each virtual ground and output over a 190 um array, doc/notes/integrator1-wiring.md),
* scaled to this array's shorter tracks and fewer channels
xwvgp vgp vss cparasitic c=40f
xwvgn vgn vss cparasitic c=40f
xwtp tp vss cparasitic c=20f
xwtn tn vss cparasitic c=20f
xwbsp bsp vss cparasitic c=20f
xwbsn bsn vss cparasitic c=20f
xwbdp bdp vss cparasitic c=20f
xwbdn bdn vss cparasitic c=20f
xwyp y2p vss cparasitic c=40f
xwyn y2n vss cparasitic c=40f
.ends integrator2

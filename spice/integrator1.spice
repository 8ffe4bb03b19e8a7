* first integrator, chopped
.subckt integrator1 vinp vinn vrefp vrefn vcm y1p y1n vbp vbpc vbn vbnc vbcm
+ p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b
+ tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb vdd vss

* sampling capacitor, unit 0 apart for the self-test ties (250 fF units)
xcs0p tp b0p cap_cmim w=12.86u l=12.86u
xcs1p tp b1p cap_cmim w=12.86u l=12.86u
xcs2p tp b1p cap_cmim w=12.86u l=12.86u
xcs3p tp b1p cap_cmim w=12.86u l=12.86u
xcs0n tn b0n cap_cmim w=12.86u l=12.86u
xcs1n tn b1n cap_cmim w=12.86u l=12.86u
xcs2n tn b1n cap_cmim w=12.86u l=12.86u
xcs3n tn b1n cap_cmim w=12.86u l=12.86u

* input mux, units 1 to 3
xinp b1p vinp smp smpb vdd vss tgate
xinn b1n vinn smp smpb vdd vss tgate
xzrp b1p vcm zro zrob vdd vss tgate
xzrn b1n vcm zro zrob vdd vss tgate

* input mux and ties, unit 0
xin0p b0p vinp smp0 smp0b vdd vss tgate
xin0n b0n vinn smp0 smp0b vdd vss tgate
xtie0p b0p vrefp vrefn vcm tiepb tien zro0 zro0b vdd vss dacsw
xtie0n b0n vrefp vrefn vcm tienb tiep zro0 zro0b vdd vss dacsw

* feedback DAC
xdac0p b0p vrefp vrefn vcm dpu_b dpd dz dzb vdd vss dacsw
xdac1p b1p vrefp vrefn vcm dpu_b dpd dz dzb vdd vss dacsw
xdac0n b0n vrefp vrefn vcm dnu_b dnd dz dzb vdd vss dacsw
xdac1n b1n vrefp vrefn vcm dnu_b dnd dz dzb vdd vss dacsw

* top-plate switches
xtcp tp vcm p1 p1b vdd vss tgate
xtcn tn vcm p1 p1b vdd vss tgate
xtgp tp vgp p2 p2b vdd vss tgate
xtgn tn vgn p2 p2b vdd vss tgate

* integrating capacitor, 20 units a side
xcip1 vgp y1p cap_cmim w=12.86u l=12.86u
xcip2 vgp y1p cap_cmim w=12.86u l=12.86u
xcip3 vgp y1p cap_cmim w=12.86u l=12.86u
xcip4 vgp y1p cap_cmim w=12.86u l=12.86u
xcip5 vgp y1p cap_cmim w=12.86u l=12.86u
xcip6 vgp y1p cap_cmim w=12.86u l=12.86u
xcip7 vgp y1p cap_cmim w=12.86u l=12.86u
xcip8 vgp y1p cap_cmim w=12.86u l=12.86u
xcip9 vgp y1p cap_cmim w=12.86u l=12.86u
xcip10 vgp y1p cap_cmim w=12.86u l=12.86u
xcip11 vgp y1p cap_cmim w=12.86u l=12.86u
xcip12 vgp y1p cap_cmim w=12.86u l=12.86u
xcip13 vgp y1p cap_cmim w=12.86u l=12.86u
xcip14 vgp y1p cap_cmim w=12.86u l=12.86u
xcip15 vgp y1p cap_cmim w=12.86u l=12.86u
xcip16 vgp y1p cap_cmim w=12.86u l=12.86u
xcip17 vgp y1p cap_cmim w=12.86u l=12.86u
xcip18 vgp y1p cap_cmim w=12.86u l=12.86u
xcip19 vgp y1p cap_cmim w=12.86u l=12.86u
xcip20 vgp y1p cap_cmim w=12.86u l=12.86u
xcin1 vgn y1n cap_cmim w=12.86u l=12.86u
xcin2 vgn y1n cap_cmim w=12.86u l=12.86u
xcin3 vgn y1n cap_cmim w=12.86u l=12.86u
xcin4 vgn y1n cap_cmim w=12.86u l=12.86u
xcin5 vgn y1n cap_cmim w=12.86u l=12.86u
xcin6 vgn y1n cap_cmim w=12.86u l=12.86u
xcin7 vgn y1n cap_cmim w=12.86u l=12.86u
xcin8 vgn y1n cap_cmim w=12.86u l=12.86u
xcin9 vgn y1n cap_cmim w=12.86u l=12.86u
xcin10 vgn y1n cap_cmim w=12.86u l=12.86u
xcin11 vgn y1n cap_cmim w=12.86u l=12.86u
xcin12 vgn y1n cap_cmim w=12.86u l=12.86u
xcin13 vgn y1n cap_cmim w=12.86u l=12.86u
xcin14 vgn y1n cap_cmim w=12.86u l=12.86u
xcin15 vgn y1n cap_cmim w=12.86u l=12.86u
xcin16 vgn y1n cap_cmim w=12.86u l=12.86u
xcin17 vgn y1n cap_cmim w=12.86u l=12.86u
xcin18 vgn y1n cap_cmim w=12.86u l=12.86u
xcin19 vgn y1n cap_cmim w=12.86u l=12.86u
xcin20 vgn y1n cap_cmim w=12.86u l=12.86u

* integrator reset
xrsp vgp y1p irst irstb vdd vss tgate
xrsn vgn y1n irst irstb vdd vss tgate

* chopped OTA
xchi vgp vgn oinp oinn chop chopb vdd vss chopper
xota oinp oinn ooutp ooutn cm cm vcm vbp vbpc vbn vbnc vbcm p1 p1b p2 p2b prst prstb vdd vss ota
xcho ooutp ooutn y1n y1p chop chopb vdd vss chopper

.ends integrator1

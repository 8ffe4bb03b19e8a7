* mimcapdelta modulator top
.subckt mimcapdelta vdd vddd vss vinp vinn vrefp vrefn vcm ibias clk rst_n short tie_n tie_p int_rst dac_en dout

* bias
xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias

* clocks and switch drivers, on their own supply pin to keep their edges off vdd
xclk clk rst_n int_rst dout short tie_n tie_p dac_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb
+ irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
+ dpu_b dpd dnu_b dnd dz dzb vddd vss clkgen

* loop filter
xint1 vinp vinn vrefp vrefn vcm y1p y1n ibias vbpc vbn1 vbnc vbcm1
+ p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b
+ tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator1
xint2 y1p y1n vrefp vrefn vcm y2p y2n vbp2 vbpc vbn2 vbnc vbcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db irst irstb prst prstb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator2

* quantiser
xcmp y2p y2n p1 rst_n dout db vddd vss comparator

* wire loads of the long control nets
xwp1 p1 vss cparasitic c=20f
xwp2 p2 vss cparasitic c=20f
xwch chop vss cparasitic c=10f
xwd dout vss cparasitic c=10f
.ends mimcapdelta

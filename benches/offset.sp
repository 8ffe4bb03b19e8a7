mimcapdelta chopped first integrator residual offset

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

.param period=1.953125u
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6

* supplies and references
vdd vdd 0 pwl(0 0 2u {vdd})
vss vss 0 0
vrp vrps 0 pwl(0 0 2u {vrefp})
vrn vrns 0 pwl(0 0 2u {vrefn})
vcm vcms 0 pwl(0 0 2u {vcm})
rrp vrps vrefp 100
rrn vrns vrefn 100
rcm vcms vcm 100
iib ibias 0 pwl(0 0 2u 500n)

* input pins at vcm and shorted inside, DAC disabled
vinp inps 0 pwl(0 0 2u {vcm})
vinn inns 0 pwl(0 0 2u {vcm})
rinp inps vinp 1k
rinn inns vinn 1k
vsh shs 0 pwl(0 0 2u {vdd})
rsh shs short 1k
rden dac_en 0 1k
rd d 0 1k
rtn tie_n 0 1k
rtp tie_p 0 1k

* clock from cycle 2, CMFB preset until cycle 5, integrators held until cycle 8
vclk clks 0 pulse(0 {vdd} {2*period} 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {5*period} 0 {5*period+2n} {vdd})
rrst rsts rst_n 1k
vir irs 0 pwl(0 {vdd} {8*period} {vdd} {8*period+2n} 0)
rir irs int_rst 1k

xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias
xclk clk rst_n int_rst d short tie_n tie_p dac_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb
+ irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
+ dpu_b dpd dnu_b dnd dz dzb vdd vss clkgen
xint1 vinp vinn vrefp vrefn vcm y1p y1n ibias vbpc vbn1 vbnc vbcm1
+ p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b
+ tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator1
xint2 y1p y1n vrefp vrefn vcm y2p y2n vbp2 vbpc vbn2 vbnc vbcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db irst irstb prst prstb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator2
cy2p y2p 0 10f
cy2n y2n 0 10f

* drift over 64 cycles, read 40 ns before the end of p1 in cycles 9 and 73
.save v(y1p) v(y1n)
.tran 20n {74*period} 0 20n
.control
run
let y1 = v(y1p) - v(y1n)
meas tran y1_start find y1 at=18.5146875u
meas tran y1_end find y1 at=143.5146875u
let drift_uv = (y1_end - y1_start) * 1e6
let vos_mv = abs(y1_end - y1_start) / (64 * 0.2) * 1e3
echo "drift_uv = $&drift_uv"
echo "vos_mv = $&vos_mv"
.endc
.end

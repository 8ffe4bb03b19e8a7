mimcapdelta first integrator settling, largest step at -6 dBFS

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* tighter than the project settings for the 0.05% band
.options reltol=1e-4

.param period=1.953125u
* p2 of cycle 8, which holds the step
.csparam step_from={8.5*period} step_to={9*period}
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param vincm={vcm}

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

* negative peak of a -6 dBFS input, with d selecting vrefp on the positive side
vinp inps 0 pwl(0 0 2u {vincm-0.15})
vinn inns 0 pwl(0 0 2u {vincm+0.15})
rinp inps vinp 1k
rinn inns vinn 1k
vd ds 0 pwl(0 0 2u {vdd})
rd ds d 1k

* clock from cycle 2, CMFB preset until cycle 5, integrators held until cycle 8
vclk clks 0 pulse(0 {vdd} {2*period} 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {5*period} 0 {5*period+2n} {vdd})
rrst rsts rst_n 1k
vir irs 0 pwl(0 {vdd} {8*period} {vdd} {8*period+2n} 0)
rir irs int_rst 1k
vden dens 0 pwl(0 0 2u {vdd})
rden dens dac_en 1k
rsh short 0 1k
rtn tie_n 0 1k
rtp tie_p 0 1k

xbias ibias vbn1 vbcm1 vbp2 vbn2 vbcm2 vbpc vbnc vcm vdd vss bias
xclk clk rst_n int_rst d short tie_n tie_p dac_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb
+ irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
+ dpu_b dpd dnu_b dnd dz dzb vdd vss clkgen
xint1 vinp vinn vrefp vrefn vcm y1p y1n ibias vbpc vbn1 vbnc vbcm1
+ p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b
+ tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator1
xint2 y1p y1n vrefp vrefn vcm y2p y2n vbp2 vbpc vbn2 vbnc vbcm2
+ p1 p1b p2 p2b p1d p1db p2d p2db irst irstb prst prstb dpu_b dpd dnu_b dnd dz dzb vdd vss integrator2
* comparator, clocked by p1
xcmp y2p y2n p1 rst_n dout doutb vdd vss comparator

.save v(y1p) v(y1n) v(p2) v(p2d) v(xint1.vgp) v(xint1.vgn)
.tran 5n {9.2*period} {7.9*period} 5n

.control
run

* Cint1 current as the OTA output current during the step, from the slope across
* its nominal 5 pF (20 units of 250 fF a side); the extracted integrator has no
* device of its own to probe, and the capacitor corner moves the figure by its share
let icint_p = 5p * abs(deriv(v(y1p) - v(xint1.vgp)))
let icint_n = 5p * abs(deriv(v(y1n) - v(xint1.vgn)))
meas tran icint_p_max max icint_p from=step_from to=step_to
meas tran icint_n_max max icint_n from=step_from to=step_to
let peak_output_ua = max(icint_p_max, icint_n_max) * 1e6
echo "peak_output_ua = $&peak_output_ua"
let y1 = v(y1p) - v(y1n)
set wr_vecnames
set wr_singlescale
wrdata settle.txt y1 v(p2) v(p2d)
.endc
.end

mimcapdelta transient accuracy of the project's simulator settings

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

.param period=1.953125u
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.csparam half={vdd/2}

* chain of six minimum inverters on a supply of its own, edges at 3 ns, 9 ns and in p2 of cycle 16
vchain vchain 0 {vdd}
vcin cins 0 pwl(0 0 3n 0 5n {vdd} 9n {vdd} 11n 0
+ {16.7*period} 0 {16.7*period+2n} {vdd} {16.85*period} {vdd} {16.85*period+2n} 0)
rcin cins c0 1k
xc1 c1 c0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp1 c1 c0 vchain vchain sg13_lv_pmos w=0.15u l=0.13u
xc2 c2 c1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp2 c2 c1 vchain vchain sg13_lv_pmos w=0.15u l=0.13u
xc3 c3 c2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp3 c3 c2 vchain vchain sg13_lv_pmos w=0.15u l=0.13u
xc4 c4 c3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 c4 c3 vchain vchain sg13_lv_pmos w=0.15u l=0.13u
xc5 c5 c4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp5 c5 c4 vchain vchain sg13_lv_pmos w=0.15u l=0.13u
xc6 c6 c5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xp6 c6 c5 vchain vchain sg13_lv_pmos w=0.15u l=0.13u

* whole modulator from a supply ramp, +0.1 V on the input pins
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrp vrps 0 pwl(0 0 10u {vrefp})
vrn vrns 0 pwl(0 0 10u {vrefn})
vcm vcms 0 pwl(0 0 10u {vcm})
rrp vrps vrefp 100
rrn vrns vrefn 100
rcm vcms vcm 100
crp vrefp 0 20p
crn vrefn 0 20p
ccm vcm 0 20p
iib ibias 0 pwl(0 0 10u 500n)
vinp inps 0 pwl(0 0 10u {vcm+0.05})
vinn inns 0 pwl(0 0 10u {vcm-0.05})
rinp inps vinp 1k
rinn inns vinn 1k
vclk clks 0 pulse(0 {vdd} {2*period} 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {6*period} 0 {6*period+2n} {vdd})
rrst rsts rst_n 1k
vden dens 0 pwl(0 0 10u {vdd})
rden dens dac_en 1k
rsh short 0 1k
rtn tie_n 0 1k
rtp tie_p 0 1k
rir int_rst 0 1k
xdut vdd vddd vss vinp vinn vrefp vrefn vcm ibias clk rst_n short tie_n tie_p int_rst dac_en dout mimcapdelta
cout dout 0 50f

.save v(c0) v(c6) v(xdut.p1) v(xdut.chop)

.control
* reference: the first chain edges with steps of 2 ps
tran 2p 14n 0 2p
meas tran reference_rise trig v(c0) val=$&half rise=1 targ v(c6) val=$&half rise=1
meas tran reference_fall trig v(c0) val=$&half fall=1 targ v(c6) val=$&half fall=1
set reference_rise = $&reference_rise
set reference_fall = $&reference_fall

* the project's steps over 24 cycles
tran 1.953125u 46.875u 0 40n
meas tran chain_rise trig v(c0) val=$&half rise=2 targ v(c6) val=$&half rise=2
meas tran chain_fall trig v(c0) val=$&half fall=2 targ v(c6) val=$&half fall=2
let rise_error = 100 * abs(chain_rise - $reference_rise) / $reference_rise
let fall_error = 100 * abs(chain_fall - $reference_fall) / $reference_fall
let delay_error_pct = max(rise_error, fall_error)
let reference_ns = $reference_rise * 1e9
let chain_ns = chain_rise * 1e9
echo "reference_ns = $&reference_ns"
echo "chain_ns = $&chain_ns"
echo "delay_error_pct = $&delay_error_pct"

* chop and p1 for the divider count
set wr_vecnames
set wr_singlescale
wrdata chop.txt v(xdut.p1) v(xdut.chop)
.endc
.end

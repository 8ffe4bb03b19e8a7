mimcapdelta DC accuracy at -0.5 FS and +0.5 FS

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* levels: -0.5 FS until cycle 48, +0.5 FS from cycle 49
.param period=1.953125u amp=0.15
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6
.param vincm={vcm}

* supplies and references, ramped together
vdd vdd 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vrp vrps 0 pwl(0 0 10u {vrefp})
vrn vrns 0 pwl(0 0 10u {vrefn})
vcm vcms 0 pwl(0 0 10u {vcm})
rrp vrps vrefp 100
rrn vrns vrefn 100
rcm vcms vcm 100
* decoupling of the chip's reference buffer
crp vrefp 0 20p
crn vrefn 0 20p
ccm vcm 0 20p
iib ibias 0 pwl(0 0 10u 500n)

* input step at the start of cycle 49 with a 5 ns edge, through the source impedance
.param step_time={49*period} rise=5n
vinp inps 0 pwl(0 0 10u {vincm-amp} {step_time} {vincm-amp} {step_time+rise} {vincm+amp})
vinn inns 0 pwl(0 0 10u {vincm+amp} {step_time} {vincm+amp} {step_time+rise} {vincm-amp})
rinp inps vinp 1k
rinn inns vinn 1k

* clock from cycle 6, reset released at 20 us
vclk clks 0 pulse(0 {vdd} {6*period} 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 20u 0 20.002u {vdd})
rrst rsts rst_n 1k
vden dens 0 pwl(0 0 10u {vdd})
rden dens dac_en 1k
rsh short 0 1k
rtn tie_n 0 1k
rtp tie_p 0 1k
rir int_rst 0 1k

xdut vdd vddd vss vinp vinn vrefp vrefn vcm ibias clk rst_n short tie_n tie_p int_rst dac_en dout mimcapdelta
cout dout 0 50f

* one sample a cycle at the end of p2, 20 ns before each rising clk edge, from cycle 13 to cycle 84
.param first_sample={14*period-20n} last_sample={85*period-20n}
.save v(dout) v(vinp) v(vinn) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.tran 1.953125u {last_sample} {first_sample} 40n

.control
run

* loop states, input and decision at the end of every cycle
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let vin = v(vinp) - v(vinn)
let y1high = (v(xdut.y1p) + v(xdut.y1n)) / 2 + abs(v(xdut.y1p) - v(xdut.y1n)) / 2
linearize v(dout) y1 y2 vin y1high
let y1_peak = vecmax(abs(y1))
let y1_side_high = vecmax(y1high)
echo "y1_peak = $&y1_peak"
echo "y1_side_high = $&y1_side_high"
set wr_vecnames
set wr_singlescale
wrdata states.txt v(dout) y1 y2 vin
.endc
.end

mimcapdelta start-up from a supply ramp

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

.param period=1.953125u
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6

* supply, references and bias ramp together over 10 us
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

* input at mid-scale
vinp inps 0 pwl(0 0 10u {vcm})
vinn inns 0 pwl(0 0 10u {vcm})
rinp inps vinp 1k
rinn inns vinn 1k

* clock from the start of the ramp, reset released as the ramp ends
vclk clks 0 pulse(0 {vdd} 0 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 10u 0 10.002u {vdd})
rrst rsts rst_n 1k
vden dens 0 pwl(0 0 10u {vdd})
rden dens dac_en 1k
rsh short 0 1k
rtn tie_n 0 1k
rtp tie_p 0 1k
rir int_rst 0 1k

xdut vdd vddd vss vinp vinn vrefp vrefn vcm ibias clk rst_n short tie_n tie_p int_rst dac_en dout mimcapdelta
cout dout 0 50f

* Save the tail currents of both OTAs by their extracted device names. The measurement
* checks in cells.spice that each name is still the tail device, because a redrawn OTA
* renumbers its devices.
.save v(rst_n) v(clk) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
.save v(xdut.xint1.cm) v(xdut.xint2.cm) v(xdut.vbcm1) v(xdut.vbcm2)
.save @n.xdut.xint1.x92.nsg13_lv_nmos[ids] @n.xdut.xint2.xota.x12.nsg13_lv_nmos[ids]

* Run 24 us past the release, well beyond the row's 15.6 us, so that the record's end
* gives the final tail currents and the static common-mode error.
.tran 20n 34u 0 20n

.control
run
let cm1 = (v(xdut.y1p) + v(xdut.y1n)) / 2
let cm2 = (v(xdut.y2p) + v(xdut.y2n)) / 2
set wr_vecnames
set wr_singlescale
wrdata startup.txt cm1 cm2 v(rst_n) v(clk) @n.xdut.xint1.x92.nsg13_lv_nmos[ids] @n.xdut.xint2.xota.x12.nsg13_lv_nmos[ids] v(xdut.xint1.cm) v(xdut.xint2.cm) v(xdut.vbcm1) v(xdut.vbcm2)
.endc
.end

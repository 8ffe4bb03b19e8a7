* whole modulator with its -6 dBFS sine, supplies, clock and controls

* Records start at three quarters of cycle 32, in p2, where dout holds its decision.
* The 64-cycle window of the modulator bench is centred on the positive peak of the
* sine, so that the loads and swings there are those of +0.5 FS. The phase does not
* change the SNDR of the coherent 4096-cycle record.
.param period=1.953125u fin={5/(4096*period)} amp=0.15
.param start={32.75*period} window={64*period} centre={start+window/2}
.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6

.csparam vsupply={vdd} vreferencep={vrefp} vreferencen={vrefn}
.csparam period={period} start={start}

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

* input, through the source impedance
binp inps 0 v = min(1, time/10u) * ({vcm} + {amp}*cos(2*pi*{fin}*(time-{centre})))
binn inns 0 v = min(1, time/10u) * ({vcm} - {amp}*cos(2*pi*{fin}*(time-{centre})))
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

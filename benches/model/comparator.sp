mimcapdelta model parameters: comparator offset, hysteresis and decision time

.param period=1.953125u step=20u span=0.6m
.param rungs={2*span/step}
.csparam period={period} rungs={rungs}

* supply and common mode
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}

* strobe high in the first half of each period, reset released before the first strobe
vclk clks 0 pulse(0 {vdd} {period} 2n 2n {period/2-2n} {period})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {1.5*period} 0 {1.5*period+2n} {vdd})
rrst rsts rst_n 1k

* input staircase, one rung a period between strobes, up from -span and back down
* The rungs sit half a step off zero, change half a period after each strobe, and
* are softened through the source impedance so that they settle before the strobes.
bdiff diff 0 v = (floor(time/{period} - 1.5) < {rungs}) ? -{span} + {step}*(max(floor(time/{period} - 1.5), 0) + 0.5) :
+ {span} - {step}*(floor(time/{period} - 1.5) - {rungs} + 1.5)
rdiff diff diffs 1k
cdiff diffs 0 1p
einp inps vcm diffs 0 0.5
einn inns vcm diffs 0 -0.5
rinp inps inp 1k
rinn inns inn 1k
cinp inp vss 50f
cinn inn vss 50f

xdut inp inn clk rst_n d db vdd vss comparator
cd d vss 20f
cdb db vss 20f

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let stop = (2 * rungs + 4) * period
tran 1n $&stop 0 5n
let vin = v(inp) - v(inn)
wrdata comparator.txt vin v(clk) v(d)
.endc
.end

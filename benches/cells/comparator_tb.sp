* comparator testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../build/cells/comparator.spice
.options method=gear reltol=1e-4
.param per=1.953125u

* drive clock and reset through 1 kOhm
vdd vdd 0 {vdd}
vclk clks 0 pulse(0 {vdd} {per/2} 2n 2n {per/2-2n} {per})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {2.2*per} 0 {2.2*per+2n} {vdd})
rrst rsts rst_n 1k

* flip the 1 mV input mid low half so that every strobe overturns the last decision
vinp inps 0 pwl(0 0.6005 {3.25*per} 0.6005 {3.25*per+2n} 0.5995 {4.25*per} 0.5995 {4.25*per+2n} 0.6005
+ {5.25*per} 0.6005 {5.25*per+2n} 0.5995)
vinn inns 0 pwl(0 0.5995 {3.25*per} 0.5995 {3.25*per+2n} 0.6005 {4.25*per} 0.6005 {4.25*per+2n} 0.5995
+ {5.25*per} 0.5995 {5.25*per+2n} 0.6005)
rinp inps inp 1k
rinn inns inn 1k

xdut inp inn clk rst_n d db vdd 0 comparator
cd d 0 20f
cdb db 0 20f

.control
set num_threads=1
echo running comparator transient, 6 strobes
tran 0.2n 12.7u
let per = 1.953125u
let vh = 0.5*v(vdd)[0]
let bad = 0

* measure decision time at the four strobes after reset
let t1 = -1
let t2 = -1
let t3 = -1
let t4 = -1
meas tran t1 trig v(clk) val=$&vh rise=3 targ v(d) val=$&vh rise=1
meas tran t2 trig v(clk) val=$&vh rise=4 targ v(d) val=$&vh fall=1
meas tran t3 trig v(clk) val=$&vh rise=5 targ v(d) val=$&vh rise=2
meas tran t4 trig v(clk) val=$&vh rise=6 targ v(d) val=$&vh fall=2
let tdec = t1
foreach tx t2 t3 t4
  if $tx > tdec
    let tdec = $tx
  end
end
if (t1 < 0) or (t2 < 0) or (t3 < 0) or (t4 < 0)
  let bad = bad + 1
end
let tdec_ns = tdec*1e9
echo tdec_max_ns = $&tdec_ns

* check d late in each low half, the first time in reset
meas tran dx find v(d) at=3.8e-6
meas tran dbx find v(db) at=3.8e-6
if (dx > vh) or (dbx < vh)
  let bad = bad + 1
end
meas tran dx find v(d) at=6.74e-6
if dx < vh
  let bad = bad + 1
end
meas tran dx find v(d) at=8.69e-6
if dx > vh
  let bad = bad + 1
end
meas tran dx find v(d) at=10.64e-6
if dx < vh
  let bad = bad + 1
end
meas tran dx find v(d) at=12.6e-6
meas tran dbx find v(db) at=12.6e-6
if (dx > vh) or (dbx < vh)
  let bad = bad + 1
end
echo check_failures = $&bad

* measure supply current once a decision has settled
meas tran iqh avg i(vdd) from=5.5e-6 to=5.84e-6
meas tran iql avg i(vdd) from=6.0e-6 to=6.3e-6
meas tran iavg avg i(vdd) from=5.859375e-6 to=11.71875e-6
let iqh_na = -iqh*1e9
let iql_na = -iql*1e9
let iavg_na = -iavg*1e9
echo iq_high_na = $&iqh_na
echo iq_low_na = $&iql_na
echo iavg_na = $&iavg_na
.endc
.end

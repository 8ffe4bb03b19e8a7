* chopper testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../build/cells/chopper.spice
.options method=gear reltol=1e-4

* drive chop high so that ip-op and in-on conduct, 1 mV across each
vdd vdd 0 {vdd}
vchop1 chop1 0 {vdd}
vchopb1 chopb1 0 0
vip1 ip1 0 0.6
vin1 in1 ip1 0
vop1 op1 ip1 1m
von1 on1 ip1 -1m
x1 ip1 in1 op1 on1 chop1 chopb1 vdd 0 chopper

* drive chopb high so that in-op and ip-on conduct
vchop2 chop2 0 0
vchopb2 chopb2 0 {vdd}
vip2 ip2 ip1 0
vin2 in2 ip2 0
vop2 op2 ip2 1m
von2 on2 ip2 -1m
x2 ip2 in2 op2 on2 chop2 chopb2 vdd 0 chopper

* hold the other ports at 0.6 V through 10 MOhm to read the capacitance on op
vchop3 chop3 0 {vdd}
vchopb3 chopb3 0 0
rip3 ip3 mid3 10meg
rin3 in3 mid3 10meg
ron3 on3 mid3 10meg
vmid3 mid3 0 0.6
vop3 op3 0 dc 0.6 ac 1
x3 ip3 in3 op3 on3 chop3 chopb3 vdd 0 chopper

.control
set num_threads=1
echo running chopper on-resistance sweep
dc vip1 0.4 0.8 0.01
* take the worst of the four gates
let r1 = 1m/abs(i(vop1))
let r2 = 1m/abs(i(von1))
let r3 = 1m/abs(i(vop2))
let r4 = 1m/abs(i(von2))
let rmax = vecmax(r1)
if vecmax(r2) > rmax
  let rmax = vecmax(r2)
end
if vecmax(r3) > rmax
  let rmax = vecmax(r3)
end
if vecmax(r4) > rmax
  let rmax = vecmax(r4)
end
let rmax_k = rmax/1k
echo ron_max_kohm = $&rmax_k
echo running chopper output capacitance
ac lin 1 1meg 1meg
let cnode = abs(imag(i(vop3)))/(2*pi*1e6)
let cnode_ff = cnode*1e15
echo cout_op_ff = $&cnode_ff
.endc
.end

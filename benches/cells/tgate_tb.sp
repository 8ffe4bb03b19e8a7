* tgate testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../build/cells/tgate.spice
.options method=gear reltol=1e-4

* turn the switch on with 1 mV across it
vdd vdd 0 {vdd}
ven en 0 {vdd}
venb enb 0 0
va a 0 0.6
vab b a 1m
xdut a b en enb vdd 0 tgate

.control
set num_threads=1
echo running tgate on-resistance sweep
dc va 0.4 0.8 0.01
let ron = 1m/abs(i(vab))
let ron_max = vecmax(ron)/1k
let ron_mid = ron[20]/1k
echo ron_max_kohm = $&ron_max
echo ron_at_0v6_kohm = $&ron_mid
.endc
.end

* dacsw testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../build/cells/dacsw.spice
.options method=gear reltol=1e-4

* bias one copy per switch with only that switch on, 1 mV across it
vdd vdd 0 {vdd}
vp vrefp 0 0.9
vn vrefn 0 0.3
vcm vcm 0 0.6
von on 0 {vdd}
voff off 0 0

vbp botp vrefp 1m
xup botp vrefp vrefn vcm off off off on vdd 0 dacsw
vbn botn vrefn 1m
xdn botn vrefp vrefn vcm on on off on vdd 0 dacsw
vbm botm vcm 1m
xmid botm vrefp vrefn vcm on off on off vdd 0 dacsw

.control
set num_threads=1
echo running dacsw on-resistance checks
op
let rup = 1m/abs(i(vbp))/1k
let rdn = 1m/abs(i(vbn))/1k
echo ron_vrefp_kohm = $&rup
echo ron_vrefn_kohm = $&rdn
dc vcm 0.4 0.8 0.01
let rmid = vecmax(1m/abs(i(vbm)))/1k
echo ron_vcm_max_kohm = $&rmid
.endc
.end

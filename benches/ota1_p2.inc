* first integrator in p2 around OTA 1, loop broken for tests

* first integrator network: Cs1 on the references, Cint1, switches as in p2
xcsa1 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa2 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa3 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsa4 tp1 bp1 cap_cmim w=12.86u l=12.86u
xcsb1 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb2 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb3 tn1 bn1 cap_cmim w=12.86u l=12.86u
xcsb4 tn1 bn1 cap_cmim w=12.86u l=12.86u
xdacp bp1 vrefp vrefn vcm lo lo lo hi vdd vss dacsw
xdacn bn1 vrefp vrefn vcm hi hi lo hi vdd vss dacsw
xinp bp1 vcm lo hi vdd vss tgate
xinn bn1 vcm lo hi vdd vss tgate
xtcp tp1 vcm lo hi vdd vss tgate
xtcn tn1 vcm lo hi vdd vss tgate
xtgp tp1 vg1p hi lo vdd vss tgate
xtgn tn1 vg1n hi lo vdd vss tgate
xcip vg1p y1p cint1
xcin vg1n y1n cint1
xrsp vg1p y1p lo hi vdd vss tgate
xrsn vg1n y1n lo hi vdd vss tgate

* wiring of the drawn integrator 1 outside OTA 1 (make layout)
.include ../build/layout/integrator1_wires.inc

* next stage: Cs2 bottom-plate switch open in p2
xs2p y1p bs2p lo hi vdd vss tgate
xs2n y1n bs2n lo hi vdd vss tgate
cs2p bs2p vcm 0.5p
cs2n bs2n vcm 0.5p

* OTA 1 between its choppers, loop broken ahead of the input chopper and driven at t1p, t1n
ldmp vg1p c1p 1e12
ldmn vg1n c1n 1e12
cdmp c1p t1p 1
cdmn c1n t1n 1
xchi c1p c1n oi1p oi1n hi lo vdd vss chopper
xota1 oi1p oi1n oo1p oo1n cms1 cmg1 vcm ibias vbpc vbn1 vbnc vbcm1 lo hi hi lo lo hi vdd vss ota
xcho oo1p oo1n y1n y1p hi lo vdd vss chopper

* DC feedback that the AC sweep does not see
lfbp y1p vg1p 1e12
lfbn y1n vg1n 1e12

* common-mode loop broken between sense node and sink gates, sink gates driven at cmg1
* Join the two halves at DC through the inductor, because only femtoamp leakage would
* otherwise set the sense node, and no operating point converges at slow_cold.
lcs1 cms1 cmg1 1e12
xrg1a rd1 cms1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xrg1b rd1 cms1 vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
vrd1 rd1 0 0.2

.subckt cint1 a b
x1 a b cap_cmim w=12.86u l=12.86u
x2 a b cap_cmim w=12.86u l=12.86u
x3 a b cap_cmim w=12.86u l=12.86u
x4 a b cap_cmim w=12.86u l=12.86u
x5 a b cap_cmim w=12.86u l=12.86u
x6 a b cap_cmim w=12.86u l=12.86u
x7 a b cap_cmim w=12.86u l=12.86u
x8 a b cap_cmim w=12.86u l=12.86u
x9 a b cap_cmim w=12.86u l=12.86u
x10 a b cap_cmim w=12.86u l=12.86u
x11 a b cap_cmim w=12.86u l=12.86u
x12 a b cap_cmim w=12.86u l=12.86u
x13 a b cap_cmim w=12.86u l=12.86u
x14 a b cap_cmim w=12.86u l=12.86u
x15 a b cap_cmim w=12.86u l=12.86u
x16 a b cap_cmim w=12.86u l=12.86u
x17 a b cap_cmim w=12.86u l=12.86u
x18 a b cap_cmim w=12.86u l=12.86u
x19 a b cap_cmim w=12.86u l=12.86u
x20 a b cap_cmim w=12.86u l=12.86u
.ends

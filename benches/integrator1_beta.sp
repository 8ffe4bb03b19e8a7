mimcapdelta drawn first integrator alone: OTA 1's feedback factor in p2

.include ../spice/integrator1.spice

* The block is held in p2 with the chopper straight, the sampling capacitor's bottom
* plates on the input pins and OTA 1 unbiased, so that its outputs float and the bench
* can drive y1p and y1n. The feedback factor is then the share of the output swing that
* reaches the virtual grounds through the integrating capacitor, against the sampling
* capacitor, the wiring and OTA 1's input (its pair off, so with a little less gate
* capacitance than in operation).

.param vdd=1.2 vrefp=0.9 vrefn=0.3 vcm=0.6

vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcm 0 {vcm}
vip vinp 0 {vcm}
vin vinn 0 {vcm}

* outputs driven differentially through the source resistance of a following stage
vop yps 0 dc {vcm} ac 0.5
von yns 0 dc {vcm} ac -0.5
rop yps y1p 1k
ron yns y1n 1k

* OTA 1 off: sources, cascodes, tail and common-mode sinks without bias
rbp vbp vdd 10k
rbpc vbpc vdd 10k
rbn vbn 0 10k
rbnc vbnc 0 10k
rbcm vbcm 0 10k

* controls through 1 kOhm, as from the clock generator's drivers: p2, chop and the
* input switches on, every other switch off
rhi hi vdd 1k
rlo lo 0 1k
xint1 vinp vinn vrefp vrefn vcm y1p y1n vbp vbpc vbn vbnc vbcm
+ lo hi hi lo hi lo lo hi lo hi hi lo hi lo lo hi
+ lo hi lo hi hi lo hi lo hi lo lo hi vdd vss integrator1
* pin order: p1 p1b p2 p2b chop chopb irst irstb prst prstb smp smpb zro zrob smp0 smp0b
* zro0 zro0b tien tienb tiep tiepb dpu_b dpd dnu_b dnd dz dzb

.control
op
ac lin 1 10k 10k
let beta = mag((v(xint1.vgp) - v(xint1.vgn)) / (v(y1p) - v(y1n)))
let beta_p = mag(v(xint1.vgp) / v(y1p))
let beta_n = mag(v(xint1.vgn) / v(y1n))
echo "beta = $&beta"
echo "beta_p = $&beta_p"
echo "beta_n = $&beta_n"
.endc
.end

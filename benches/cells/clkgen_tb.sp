* clkgen testbench
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.param vdd=1.2

.include ../../build/cells/clkgen.spice
.include ../../build/cells/comparator.spice
.options method=gear reltol=1e-4
.param per=1.953125u
.csparam normal_from={4*per} normal_to={12*per}

* split the supplies of the clock generator and the comparator
vddg vddg 0 {vdd}
vddc vddc 0 {vdd}

* drive clock and reset through 1 kOhm and release reset after two cycles
vclk clks 0 pulse(0 {vdd} {per/2} 2n 2n {per/2-2n} {per})
rclk clks clk 1k
vrst rsts 0 pwl(0 0 {2.2*per} 0 {2.2*per+2n} {vdd})
rrst rsts rst_n 1k
vint ints 0 pwl(0 0 {13*per} 0 {13*per+2n} {vdd} {14*per} {vdd} {14*per+2n} 0)
rint ints int_rst 1k

* step the select inputs mid phase 2, two cycles a setting: normal use up to cycle 13,
* then the controller's three steps (short, short with tie_n, short with tie_p), then the
* settings it never drives (tie_n alone, tie_p alone, both ties, all three), then normal use
* change dac_en mid phase 1 so that no line is cut short
vshort shorts 0 pwl(0 0 {13.25*per} 0 {13.25*per+2n} {vdd} {19.25*per} {vdd} {19.25*per+2n} 0
+ {25.25*per} 0 {25.25*per+2n} {vdd} {27.25*per} {vdd} {27.25*per+2n} 0)
vtien tiens 0 pwl(0 0 {15.25*per} 0 {15.25*per+2n} {vdd} {17.25*per} {vdd} {17.25*per+2n} 0
+ {19.25*per} 0 {19.25*per+2n} {vdd} {21.25*per} {vdd} {21.25*per+2n} 0
+ {23.25*per} 0 {23.25*per+2n} {vdd} {27.25*per} {vdd} {27.25*per+2n} 0)
vtiep tieps 0 pwl(0 0 {17.25*per} 0 {17.25*per+2n} {vdd} {19.25*per} {vdd} {19.25*per+2n} 0
+ {21.25*per} 0 {21.25*per+2n} {vdd} {27.25*per} {vdd} {27.25*per+2n} 0)
vdacen dacens 0 pwl(0 {vdd} {13.75*per} {vdd} {13.75*per+2n} 0 {15.75*per} 0 {15.75*per+2n} {vdd})
rshort shorts short 1k
rtien tiens tie_n 1k
rtiep tieps tie_p 1k
rdacen dacens dac_en 1k

* clock the comparator from the same net and flip its input every cycle
vinp inp 0 pulse(0.59 0.61 {0.25*per} 2n 2n {per-2n} {2*per})
vinn inn 0 0.6
xcmp inp inn clk rst_n d db vddc 0 comparator
cdb db 0 20f

xdut clk rst_n int_rst d short tie_n tie_p dac_en p1 p1b p2 p2b p1d p1db p2d p2db chop chopb
+ irst irstb prst prstb smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
+ dpu_b dpd dnu_b dnd dz dzb vddg 0 clkgen

* load every output with its switch gates
xl1 p1 0 cparasitic C=30f
xl2 p1b 0 cparasitic C=30f
xl3 p2 0 cparasitic C=30f
xl4 p2b 0 cparasitic C=30f
xl5 p1d 0 cparasitic C=30f
xl6 p1db 0 cparasitic C=30f
xl7 p2d 0 cparasitic C=30f
xl8 p2db 0 cparasitic C=30f
xl9 chop 0 cparasitic C=40f
xl10 chopb 0 cparasitic C=40f
xl11 irst 0 cparasitic C=20f
xl12 irstb 0 cparasitic C=20f
xl13 prst 0 cparasitic C=20f
xl14 prstb 0 cparasitic C=20f
xl15 smp 0 cparasitic C=20f
xl16 smpb 0 cparasitic C=20f
xl17 zro 0 cparasitic C=20f
xl18 zrob 0 cparasitic C=20f
xl19 smp0 0 cparasitic C=20f
xl20 smp0b 0 cparasitic C=20f
xl21 zro0 0 cparasitic C=20f
xl22 zro0b 0 cparasitic C=20f
xl23 tien 0 cparasitic C=20f
xl24 tienb 0 cparasitic C=20f
xl25 tiep 0 cparasitic C=20f
xl26 tiepb 0 cparasitic C=20f
xl27 dpu_b 0 cparasitic C=20f
xl28 dpd 0 cparasitic C=20f
xl29 dnu_b 0 cparasitic C=20f
xl30 dnd 0 cparasitic C=20f
xl31 dz 0 cparasitic C=20f
xl32 dzb 0 cparasitic C=20f

* monitor each phase group, above vdd/2 while any of its switches is on
bg1 g1 0 v=max(max(max(max(v(p1),{vdd}-v(p1b)),max(v(p1d),{vdd}-v(p1db))),max(max(v(smp),{vdd}-v(smpb)),max(v(zro),{vdd}-v(zrob)))),
+ max(max(max(v(smp0),{vdd}-v(smp0b)),max(v(zro0),{vdd}-v(zro0b))),max(max(v(tien),{vdd}-v(tienb)),max(v(tiep),{vdd}-v(tiepb)))))
bg2 g2 0 v=max(max(max(v(p2),{vdd}-v(p2b)),max(v(p2d),{vdd}-v(p2db))),max(max(max({vdd}-v(dpu_b),v(dpd)),max({vdd}-v(dnu_b),v(dnd))),max(v(dz),{vdd}-v(dzb))))

.control
set num_threads=1
echo running clkgen transient, 29 cycles
tran 0.5n 57u
let per = 1.953125u
let vh = 0.5*v(vddg)[0]
let bad = 0

* measure group gaps, p2 width and the lag of p1d and p2d, cycle by cycle
echo checking edge order
let gap = 1
let wmin = 1
let lag = 1
let k = 1
while k <= 27
  let kk = k + 1
  let gx = -1
  meas tran gx trig v(g1) val=$&vh fall=$&k targ v(g2) val=$&vh rise=$&k
  if gx < 0
    let bad = bad + 1
  end
  if gx < gap
    let gap = gx
  end
  let gx = -1
  meas tran gx trig v(g2) val=$&vh fall=$&k targ v(g1) val=$&vh rise=$&k
  if gx < 0
    let bad = bad + 1
  end
  if gx < gap
    let gap = gx
  end
  let wx = -1
  meas tran wx trig v(p2) val=$&vh rise=$&k targ v(p2) val=$&vh fall=$&kk
  if wx < wmin
    let wmin = wx
  end
  let lx = -1
  meas tran lx trig v(p1) val=$&vh fall=$&k targ v(p1d) val=$&vh fall=$&k
  if lx < lag
    let lag = lx
  end
  let lx = -1
  meas tran lx trig v(p1) val=$&vh rise=$&k targ v(p1d) val=$&vh rise=$&k
  if lx < lag
    let lag = lx
  end
  let lx = -1
  meas tran lx trig v(p2) val=$&vh fall=$&k targ v(p2d) val=$&vh fall=$&k
  if lx < lag
    let lag = lx
  end
  let lx = -1
  meas tran lx trig v(p2) val=$&vh rise=$&k targ v(p2d) val=$&vh rise=$&k
  if lx < lag
    let lag = lx
  end
  let k = k + 1
end
let gap_ns = gap*1e9
let wmin_ns = wmin*1e9
let lag_ns = lag*1e9
echo gap_min_ns = $&gap_ns
echo p2_width_min_ns = $&wmin_ns
echo delayed_lag_min_ns = $&lag_ns

* check that chop holds 1 in reset, then toggles once per cycle
echo checking chop and reset lines
meas tran cx find v(chop) at=3.8e-6
if cx < vh
  let bad = bad + 1
end
let last = 1
let k = 2
while k <= 28
  let tat = (k + 0.9)*per
  meas tran cx find v(chop) at=$&tat
  let now = cx gt vh
  if now eq last
    let bad = bad + 1
  end
  let last = now
  let k = k + 1
end

* check the reset lines in reset, in normal operation and with int_rst
meas tran rx find v(irst) at=3.8e-6
meas tran px find v(prst) at=3.8e-6
if (rx < vh) or (px < vh)
  let bad = bad + 1
end
meas tran rx find v(irst) at=7.8e-6
meas tran px find v(prst) at=7.8e-6
if (rx > vh) or (px > vh)
  let bad = bad + 1
end
meas tran rx find v(irst) at=26.4e-6
meas tran px find v(prst) at=26.4e-6
if (rx < vh) or (px > vh)
  let bad = bad + 1
end

* check every selection line against its truth table, twice in p1d and twice in p2d of each setting;
* the ties act only with short, and unit 0 never has two sources on unless both ties are set
echo checking selection lines
echo columns: cycle short tie_n tie_p p1d smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
let selbad = 0
foreach start 10 13 15 17 19 21 23 25 27
  foreach offset 0.4 0.75 1.25 1.75
    let tat = ($start + $offset)*per
    let phase1 = ($offset - floor($offset)) gt 0.5
    meas tran sx find v(short) at=$&tat
    meas tran nx find v(tie_n) at=$&tat
    meas tran px find v(tie_p) at=$&tat
    meas tran dx find v(p1d) at=$&tat
    let s = sx gt vh
    let n = nx gt vh
    let p = px gt vh
    let d = dx gt vh
    if d ne phase1
      let selbad = selbad + 1
    end
    let want = vector(12)
    let want[0] = d*(1 - s)
    let want[2] = d*s
    let want[4] = d*(1 - s)
    let want[6] = d*s*(1 - n)*(1 - p)
    let want[8] = d*s*n
    let want[10] = d*s*p
    let want[1] = 1 - want[0]
    let want[3] = 1 - want[2]
    let want[5] = 1 - want[4]
    let want[7] = 1 - want[6]
    let want[9] = 1 - want[8]
    let want[11] = 1 - want[10]
    let got = vector(12)
    set row = ""
    let j = 0
    foreach line smp smpb zro zrob smp0 smp0b zro0 zro0b tien tienb tiep tiepb
      meas tran lx find v($line) at=$&tat
      let got[j] = lx gt vh
      let bit = got[j]
      if bit ne want[j]
        let selbad = selbad + 1
      end
      set row = "$row $&bit"
      let j = j + 1
    end
    let units = got[0] + got[2]
    let unit0 = got[4] + got[6] + got[8] + got[10]
    if (units > 1) or ((unit0 > 1) and (n*p < 0.5))
      let selbad = selbad + 1
    end
    let cyc = $start + $offset
    echo select $&cyc $&s $&n $&p $&d $row
  end
end
echo selection_failures = $&selbad
let bad = bad + selbad

* time each selection line's edges (10% to 90%) and their lag behind p1d, in a setting that toggles it;
* a line that opens its bottom-plate switch less than 0.5 ns after p1 opens the top plate is a failure
echo timing selection lines
let v10 = 0.1*v(vddg)[0]
let v90 = 0.9*v(vddg)[0]
compose starts values 10 10 10 10 13 13 13 13 15 15 17 17 10
compose follows values 1 0 1 0 1 0 1 0 1 0 1 0 1
let sampling_edge = 0
let mux_edge = 0
let mux_lag = 0
let turnoff_lag = 1
let j = 0
foreach line smp smpb smp0 smp0b zro zrob zro0 zro0b tien tienb tiep tiepb p1d
  let t0 = (starts[j] + 0.4)*per
  let tr = -1
  let tf = -1
  meas tran tr trig v($line) val=$&v10 rise=1 td=$&t0 targ v($line) val=$&v90 rise=1 td=$&t0
  meas tran tf trig v($line) val=$&v90 fall=1 td=$&t0 targ v($line) val=$&v10 fall=1 td=$&t0
  let lr = -1
  let lf = -1
  if follows[j] > 0.5
    meas tran lr trig v(p1d) val=$&vh rise=1 td=$&t0 targ v($line) val=$&vh rise=1 td=$&t0
    meas tran lf trig v(p1d) val=$&vh fall=1 td=$&t0 targ v($line) val=$&vh fall=1 td=$&t0
  else
    meas tran lr trig v(p1d) val=$&vh rise=1 td=$&t0 targ v($line) val=$&vh fall=1 td=$&t0
    meas tran lf trig v(p1d) val=$&vh fall=1 td=$&t0 targ v($line) val=$&vh rise=1 td=$&t0
  end
  let lo = -1
  if follows[j] > 0.5
    meas tran lo trig v(p1) val=$&vh fall=1 td=$&t0 targ v($line) val=$&vh fall=1 td=$&t0
  else
    meas tran lo trig v(p1) val=$&vh fall=1 td=$&t0 targ v($line) val=$&vh rise=1 td=$&t0
  end
  if (tr < 0) or (tf < 0) or (lr < -0.5) or (lf < -0.5) or (lo < 0.5e-9)
    let bad = bad + 1
  end
  let turnoff_lag = (lo lt turnoff_lag)*lo + (lo ge turnoff_lag)*turnoff_lag
  let edge_ns = 1e9*((tr gt tf)*tr + (tr le tf)*tf)
  let lag_ns = 1e9*((lr gt lf)*lr + (lr le lf)*lf)
  echo edge_{$line}_ns = $&edge_ns
  echo lag_{$line}_ns = $&lag_ns
  if j < 4
    let sampling_edge = (edge_ns gt sampling_edge)*edge_ns + (edge_ns le sampling_edge)*sampling_edge
  end
  if j < 12
    let mux_edge = (edge_ns gt mux_edge)*edge_ns + (edge_ns le mux_edge)*mux_edge
    let mux_lag = (lag_ns gt mux_lag)*lag_ns + (lag_ns le mux_lag)*mux_lag
  end
  let j = j + 1
end
echo sampling_edge_max_ns = $&sampling_edge
echo mux_edge_max_ns = $&mux_edge
echo mux_lag_max_ns = $&mux_lag
let turnoff_lag_ns = turnoff_lag*1e9
echo mux_turnoff_lag_min_ns = $&turnoff_lag_ns

echo check_failures = $&bad

* average the supply current over eight normal cycles
meas tran ig avg i(vddg) from=normal_from to=normal_to
meas tran ic avg i(vddc) from=normal_from to=normal_to
let ig_ua = -ig*1e6
let ic_ua = -ic*1e6
let itot_ua = ig_ua + ic_ua
echo i_clkgen_ua = $&ig_ua
echo i_comparator_ua = $&ic_ua
echo i_total_ua = $&itot_ua
.endc
.end

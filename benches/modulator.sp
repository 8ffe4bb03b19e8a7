mimcapdelta modulator, -6 dBFS sine, 64 cycles for power, loads, swing and timing

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* record: 64 cycles after 32 of start-up, sampled at three quarters of each cycle
.include modulator_sine.inc

.save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdd) i(vddd) i(vrp) i(vrn) i(vcm)
.save v(inps) v(vinp) v(inns) v(vinn)
.tran 1.953125u 0.00018896484375 63.96484375u 40n

.control
run

* power over the record
meas tran ivdd avg i(vdd) from=63.96484375u to=0.00018896484375
meas tran ivddd avg i(vddd) from=63.96484375u to=0.00018896484375
meas tran irefp avg i(vrp) from=63.96484375u to=0.00018896484375
meas tran irefn avg i(vrn) from=63.96484375u to=0.00018896484375
let supply_uw = -(ivdd + ivddd) * vsupply * 1e6
let analog_uw = -ivdd * vsupply * 1e6
let clock_uw = -ivddd * vsupply * 1e6
let clock_share_pct = 100 * ivddd / (ivdd + ivddd)
let reference_uw = -(irefp * vreferencep + irefn * vreferencen) * 1e6
echo "power_uw = $&supply_uw"
echo "analog_power_uw = $&analog_uw"
echo "clock_power_uw = $&clock_uw"
echo "clock_share_pct = $&clock_share_pct"
echo "reference_power_uw = $&reference_uw"

* reference and input loads over the record, drawn from each source
meas tran icm avg i(vcm) from=63.96484375u to=0.00018896484375
let iinp = (v(inps) - v(vinp)) / 1000
let iinn = (v(inns) - v(vinn)) / 1000
meas tran iinpavg avg iinp from=63.96484375u to=0.00018896484375
meas tran iinnavg avg iinn from=63.96484375u to=0.00018896484375
let vrefp_current_na = -irefp * 1e9
let vrefn_current_na = -irefn * 1e9
let vcm_current_na = -icm * 1e9
let vinp_current_na = iinpavg * 1e9
let vinn_current_na = iinnavg * 1e9
let vrefp_charge_fc = -irefp * 1.953125u * 1e15
let vrefn_charge_fc = -irefn * 1.953125u * 1e15
let vcm_charge_fc = -icm * 1.953125u * 1e15
echo "vrefp_current_na = $&vrefp_current_na"
echo "vrefn_current_na = $&vrefn_current_na"
echo "vcm_current_na = $&vcm_current_na"
echo "vinp_current_na = $&vinp_current_na"
echo "vinn_current_na = $&vinn_current_na"
echo "vrefp_charge_fc = $&vrefp_charge_fc"
echo "vrefn_charge_fc = $&vrefn_charge_fc"
echo "vcm_charge_fc = $&vcm_charge_fc"

* waveforms for the clk-to-dout delay, the input charge per cycle and the plot
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
set wr_vecnames
set wr_singlescale
wrdata wave.txt v(clk) v(dout) y1 y2 iinp iinn

* integrator outputs, one sample a cycle after settling in p2
let y1high = (v(xdut.y1p) + v(xdut.y1n)) / 2 + abs(v(xdut.y1p) - v(xdut.y1n)) / 2
linearize v(dout) y1 y2 y1high
let y1_peak = vecmax(abs(y1))
let y2_peak = vecmax(abs(y2))
let y1_side_high = vecmax(y1high)
echo "y1_peak = $&y1_peak"
echo "y2_peak = $&y2_peak"
echo "y1_side_high = $&y1_side_high"
.endc
.end

mimcapdelta modulator, -6 dBFS sine, 64 cycles at the positive peak (+0.5 FS) for power, loads, swing and timing

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* record: 64 cycles after 32 of start-up, centred on the positive peak of the sine
.include modulator_sine.inc
.param stop={start+window}
.csparam stop={stop}

.save v(clk) v(dout) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) i(vdd) i(vddd) i(vrp) i(vrn) i(vcm)
.save v(inps) v(vinp) v(inns) v(vinn)
.tran {period} {stop} {start} 40n

.control
run

* power over the record
meas tran ivdd avg i(vdd) from=start to=stop
meas tran ivddd avg i(vddd) from=start to=stop
meas tran irefp avg i(vrp) from=start to=stop
meas tran irefn avg i(vrn) from=start to=stop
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

* input level over the record, in FS of plus and minus (vrefp - vrefn)
let vin = v(inps) - v(inns)
meas tran vin_least min vin from=start to=stop
meas tran vin_largest max vin from=start to=stop
let input_least_fs = vin_least / (vreferencep - vreferencen)
let input_largest_fs = vin_largest / (vreferencep - vreferencen)
echo "input_least_fs = $&input_least_fs"
echo "input_largest_fs = $&input_largest_fs"

* Reference and input loads drawn from each source at the positive peak. At the
* negative peak vrefp and vrefn swap their figures, because the circuit is symmetric.
meas tran icm avg i(vcm) from=start to=stop
let iinp = (v(inps) - v(vinp)) / 1000
let iinn = (v(inns) - v(vinn)) / 1000
meas tran iinpavg avg iinp from=start to=stop
meas tran iinnavg avg iinn from=start to=stop
let vrefp_current_na = -irefp * 1e9
let vrefn_current_na = -irefn * 1e9
let vcm_current_na = -icm * 1e9
let vinp_current_na = iinpavg * 1e9
let vinn_current_na = iinnavg * 1e9
let vrefp_charge_fc = -irefp * period * 1e15
let vrefn_charge_fc = -irefn * period * 1e15
let vcm_charge_fc = -icm * period * 1e15
echo "vrefp_current_na = $&vrefp_current_na"
echo "vrefn_current_na = $&vrefn_current_na"
echo "vcm_current_na = $&vcm_current_na"
echo "vinp_current_na = $&vinp_current_na"
echo "vinn_current_na = $&vinn_current_na"
echo "vrefp_charge_fc = $&vrefp_charge_fc"
echo "vrefn_charge_fc = $&vrefn_charge_fc"
echo "vcm_charge_fc = $&vcm_charge_fc"

* waveforms for the delays, input charges, integrator peaks and the plot
let y1 = v(xdut.y1p) - v(xdut.y1n)
let y2 = v(xdut.y2p) - v(xdut.y2n)
let y1high = (v(xdut.y1p) + v(xdut.y1n)) / 2 + abs(v(xdut.y1p) - v(xdut.y1n)) / 2
set wr_vecnames
set wr_singlescale
wrdata wave.txt v(clk) v(dout) y1 y2 y1high iinp iinn
.endc
.end

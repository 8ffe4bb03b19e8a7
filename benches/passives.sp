mimcapdelta passive corners and mismatch

.param vdd=1.2

* capacitors at the sizes the design uses, two Cs1 units side by side for mismatch
vca ca 0 dc 0 ac 1
vcb cb 0 dc 0 ac 1
vcd cd 0 dc 0 ac 1
vce ce 0 dc 0 ac 1
vcw cw 0 dc 0 ac 1
xunita ca 0 cap_cmim w=12.86u l=12.86u
xunitb cb 0 cap_cmim w=12.86u l=12.86u
xdac cd 0 cap_cmim w=11.5u l=11.5u
xdecouple ce 0 cap_cmim w=8u l=8u
xwire cw 0 cparasitic c=20f

* poly resistors of the PDK, 0.1 V across each
vrs rs 0 0.1
vrp rp 0 0.1
vrh rh 0 0.1
xrsil rs 0 0 rsil w=0.5u l=5u
xrppd rp 0 0 rppd w=0.5u l=5u
xrhigh rh 0 0 rhigh w=0.5u l=5u

* two OTA 1 input devices side by side, and two top-plate switch devices
vgn gn 0 0.3
vdn dn 0 0.6
vda da 0 0.6
vdb db 0 0.6
xinputa da gn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
xinputb db gn 0 0 sg13_lv_nmos w=8u l=1u ng=1 m=1
vsa sa 0 0.05
vsb sb 0 0.05
vgs gs 0 {vdd}
xswitcha sa gs 0 0 sg13_lv_nmos w=0.9u l=0.28u ng=1 m=1
xswitchb sb gs 0 0 sg13_lv_nmos w=0.9u l=0.28u ng=1 m=1

.control
op
let r_rsil_ohm = 0.1 / abs(i(vrs))
let r_rppd_ohm = 0.1 / abs(i(vrp))
let r_rhigh_ohm = 0.1 / abs(i(vrh))
let ids_input_a_ua = abs(i(vda)) * 1e6
let ids_input_b_ua = abs(i(vdb)) * 1e6
let ron_switch_a_kohm = 0.05 / abs(i(vsa)) / 1k
let ron_switch_b_kohm = 0.05 / abs(i(vsb)) / 1k
echo "r_rsil_ohm = $&r_rsil_ohm"
echo "r_rppd_ohm = $&r_rppd_ohm"
echo "r_rhigh_ohm = $&r_rhigh_ohm"
echo "ids_input_a_ua = $&ids_input_a_ua"
echo "ids_input_b_ua = $&ids_input_b_ua"
echo "ron_switch_a_kohm = $&ron_switch_a_kohm"
echo "ron_switch_b_kohm = $&ron_switch_b_kohm"

ac lin 1 1meg 1meg
let c_unit_a_ff = mag(i(vca)) / (2 * pi * frequency) * 1e15
let c_unit_b_ff = mag(i(vcb)) / (2 * pi * frequency) * 1e15
let c_dac_ff = mag(i(vcd)) / (2 * pi * frequency) * 1e15
let c_decouple_ff = mag(i(vce)) / (2 * pi * frequency) * 1e15
let c_wire_ff = mag(i(vcw)) / (2 * pi * frequency) * 1e15
echo "c_unit_a_ff = $&c_unit_a_ff"
echo "c_unit_b_ff = $&c_unit_b_ff"
echo "c_dac_ff = $&c_dac_ff"
echo "c_decouple_ff = $&c_decouple_ff"
echo "c_wire_ff = $&c_wire_ff"
.endc
.end

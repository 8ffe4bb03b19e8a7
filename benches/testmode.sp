mimcapdelta self-test with the controller in d_cosim

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/mimcapdelta.spice

* Supplies and references
Vdd vdd 0 PWL(0 0 10u {vdd})
Vddd vddd 0 PWL(0 0 10u {vdd})
Vss vss 0 0
Vrefp vrefp_source 0 PWL(0 0 10u {vrefp})
Rrefp vrefp_source vrefp 100
Vrefn vrefn_source 0 PWL(0 0 10u {vrefn})
Rrefn vrefn_source vrefn 100
Vvcm vcm_source 0 PWL(0 0 10u {vcm})
Rvcm vcm_source vcm 100
* Decoupling of the chip's reference buffer
Crefp vrefp 0 20p
Crefn vrefn 0 20p
Cvcm vcm 0 20p

* Bias current sink
Ibias ibias 0 PWL(0 0 10u 500n)

* Input, +0.1 V differential
Vinp vinp_source 0 PWL(0 0 10u {vcm+0.05})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 PWL(0 0 10u {vcm-0.05})
Rinn vinn_source vinn 1k

* Clock, reset and tester pin
.param period={1/512k}
Vclk clk_source 0 PULSE(0 {vdd} 0 2n 2n {period/2-2n} {period})
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 20u 0 {20u+2n} {vdd})
Rrst rst_source rst_n 1k
Vstart start_source 0 PWL(0 0 40u 0 {40u+2n} {vdd})
Rstart start_source test_start 1k
Rdac dac_en vddd 1k

* Modulator
xdut vdd vddd vss vinp vinn vrefp vrefn vcm ibias clk rst_n short tie_n tie_p int_rst dac_en dout mimcapdelta

* Controller input pin and wire
Cdout dout vss 10f

* Controller
ainputs [clk rst_n test_start dout] [clk_d rst_n_d test_start_d dout_d] input_buffer
.model input_buffer adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=200p fall_delay=200p

* Vectors are passed most significant bit first.
acontrol [clk_d rst_n_d test_start_d dout_d]
+ [short_d tie_n_d tie_p_d int_rst_d done_d pass_d
+ count_short_6_d count_short_5_d count_short_4_d count_short_3_d count_short_2_d count_short_1_d count_short_0_d
+ count_low_6_d count_low_5_d count_low_4_d count_low_3_d count_low_2_d count_low_1_d count_low_0_d
+ count_high_6_d count_high_5_d count_high_4_d count_high_3_d count_high_2_d count_high_1_d count_high_0_d]
+ controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/testctl.vvp"] delay=1n

* Modulator controls
acontrols [short_d tie_n_d tie_p_d int_rst_d] [short_drive tie_n_drive tie_p_drive int_rst_drive] output_driver
.model output_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2n t_fall=2n
Rshort short_drive short 1k
Rtie_n tie_n_drive tie_n 1k
Rtie_p tie_p_drive tie_p 1k
Rint_rst int_rst_drive int_rst 1k

* Results
aresults [done_d pass_d
+ count_short_6_d count_short_5_d count_short_4_d count_short_3_d count_short_2_d count_short_1_d count_short_0_d
+ count_low_6_d count_low_5_d count_low_4_d count_low_3_d count_low_2_d count_low_1_d count_low_0_d
+ count_high_6_d count_high_5_d count_high_4_d count_high_3_d count_high_2_d count_high_1_d count_high_0_d]
+ [done pass
+ count_short_6 count_short_5 count_short_4 count_short_3 count_short_2 count_short_1 count_short_0
+ count_low_6 count_low_5 count_low_4 count_low_3 count_low_2 count_low_1 count_low_0
+ count_high_6 count_high_5 count_high_4 count_high_3 count_high_2 count_high_1 count_high_0]
+ output_driver

.csparam half={vdd/2}
.csparam margin={vdd/4}

.control
set num_threads=1

save done pass
+ count_short_6 count_short_5 count_short_4 count_short_3 count_short_2 count_short_1 count_short_0
+ count_low_6 count_low_5 count_low_4 count_low_3 count_low_2 count_low_1 count_low_0
+ count_high_6 count_high_5 count_high_4 count_high_3 count_high_2 count_high_1 count_high_0

* Run three steps of 72 cycles after test_start, plus a few cycles
echo "testmode: running 480 us, done is expected near 469 us"
tran 10n 480u 0 50n

* Check that done rose after test_start
* A failed measure keeps the value it had, so the preset -1 marks a miss.
let done_time = -1
meas tran done_time when v(done)=$&half rise=1
let last = length(time) - 1
let done_final = v(done)[last]
if done_time < 40u
  echo "testmode: error, done never rose, so no counts are reported"
  quit 1
end
if done_final < half + margin
  echo "testmode: error, done did not stay high, so no counts are reported"
  quit 1
end
let done_us = done_time * 1e6
echo "testmode: done rose at $&done_us us"

* Decode the bridged results
* An unknown bit sits at half of vdd, so every bit must be clearly high or low.
let undecided = 0
foreach name count_short count_low count_high
  let total = 0
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = v({$name}_{$bit})[last]
    let undecided = undecided + (abs(level - half) lt margin)
    let total = total + weight * (level gt half)
    let weight = weight * 2
  end
  let {$name} = total
end
let level = v(pass)[last]
let undecided = undecided + (abs(level - half) lt margin)
let pass_flag = level gt half
if undecided > 0
  echo "testmode: error, $&undecided result bits are unknown"
  quit 1
end

* Report the figures
echo "count_short = $&count_short"
echo "count_low = $&count_low"
echo "count_high = $&count_high"
echo "pass = $&pass_flag"
.endc

.end

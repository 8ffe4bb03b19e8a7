# testctl constraints

# Clock
set clk_period 1953.125
create_clock -name clk -period $clk_period [get_ports clk]

# Allow 1 ns of cycle-to-cycle jitter on setup. Hold compares launch and
# capture on one edge, so it keeps only 50 ps for clock noise.
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive every input from an on-chip buffer
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Load the modulator controls with their driver gates plus 10 fF of wire
set_load 0.02 [get_ports {short tie_n tie_p int_rst}]

# Load the results with the input of a pad buffer plus its wire
set_load 0.02 [get_ports {done pass count_short[*] count_low[*] count_high[*]}]

# Bound dout by the strobe that follows each rising clk edge
# The modulator bench measured 14.31 ns least (fast_hot) and 32.22 ns largest
# (slow_hot) from the rising clk edge to a dout transition over the four corners.
# The hold bound keeps 30% below the least, which covers the fast process at
# 0 C, where the clock generator is 16% faster and which the corners do not pair.
# The setup bound is three times the largest, for slow decisions on inputs near
# zero that 64 cycles of the bench may not hold.
set_input_delay -clock clk -min 10.0 [get_ports dout]
set_input_delay -clock clk -max 100.0 [get_ports dout]

# Time test_start and rst_n as asynchronous pins
# test_start enters a two-flop synchroniser ahead of the edge detector, so only
# its wire to the first flop is bounded and it keeps no hold check. rst_n is
# released asynchronously. Until a synchronised test_start edge every register
# but the synchroniser's first flop sees its reset value at its input, so a
# release inside the recovery window cannot upset the controller. Its wire to the flip-flops is bounded the same way and
# its removal check is dropped. The input delay of 0 only gives the bound a
# start.
set_input_delay -clock clk 0.0 [get_ports {test_start rst_n}]
set_max_delay -ignore_clock_latency -from [get_ports {test_start rst_n}] 10.0
set_false_path -hold -from [get_ports {test_start rst_n}]

# Settle the modulator controls before p1 rises
# The controls change on the rising clk edge, and the clock generator gates
# them with p1. clk to p1 took 8.53 ns at ff, 1.32 V, 0 C and 10.19 ns at 70 C
# in a run of the clock generator alone with 30 fF on each phase, and the bound
# keeps 30% below the former. Settling first keeps every p1 phase on one
# setting. They are levels, so no hold time is required.
set_output_delay -clock clk -max [expr {$clk_period - 6.0}] [get_ports {short tie_n tie_p int_rst}]
set_output_delay -clock clk -min 0.0 [get_ports {short tie_n tie_p int_rst}]

# Give the results half a period towards the tester
# The counts, done and pass hold until the next test_start, and the tester
# reads them through the pads at half a period after the clk edge.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {done pass count_short[*] count_low[*] count_high[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {done pass count_short[*] count_low[*] count_high[*]}]

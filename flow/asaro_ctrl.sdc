# Timing constraints of asaro_ctrl for the stock flow

# clocks
create_clock -name ref_clk -period 20.0 [get_ports ref_clk]

# The divider's output is held at its fastest, 1.2 times the ring's highest 1.0 GHz at N = 9, although
# it runs at 50 MHz in lock, because the band search counts it anywhere in the ring's range.
create_clock -name fb_clk -period 7.5 [get_ports fb_clk]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derate, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set inputs [delete_from_list [all_inputs] [get_ports {ref_clk fb_clk}]]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {ref_clk fb_clk}]
set_load 0.02 [all_outputs]

# APB on ref_clk, 30% of the period each way for the bus side
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_input_delay -max 6.0 -clock ref_clk $apb_inputs
set_input_delay -min 0.5 -clock ref_clk $apb_inputs
set_output_delay -max 6.0 -clock ref_clk [get_ports {prdata[*] pready pslverr}]
set_output_delay -min 0.0 -clock ref_clk [get_ports {prdata[*] pready pslverr}]

# The reset is asserted at any time and released on ref_clk by the reset synchroniser outside the block.
set_input_delay -max 6.0 -clock ref_clk [get_ports rst_n]
set_input_delay -min 0.5 -clock ref_clk [get_ports rst_n]

# The detector raises pe at a reference edge and drops it within its reset delay plus the phase error,
# about 0.3 ns in lock. Out of lock it is asynchronous, and the falling-edge flip-flop and two more
# synchronise it.
set_input_delay -max 1.0 -clock ref_clk [get_ports pe]
set_input_delay -min 0.1 -clock ref_clk [get_ports pe]

# The comparator decides within 6 ns of the rising edge of mon_clk, which this block drives, and is read
# a full cycle later.
set_input_delay -max 6.0 -clock ref_clk [get_ports mon_cmp]
set_input_delay -min 0.5 -clock ref_clk [get_ports mon_cmp]

# Controls to the analog blocks, with 2 ns of wire and input gate on the far side. The blocks act on
# them over many reference cycles.
set analog_outputs [get_ports {bias_en ring_en start hold sel_lo sel_hi trim[*] band[*] ratio[*] mon_en mon_sel[*] mon_code[*] mon_clk lock cal_fail mon_fail}]
set_output_delay -max 2.0 -clock ref_clk $analog_outputs
set_output_delay -min 0.0 -clock ref_clk $analog_outputs

# Clock crossing from fb_clk. The only paths are the Gray count into the flip-flops on the falling edge
# of ref_clk. They are bounded by one fb_clk period, so that a sample sees at most one bit in flight,
# and their hold check is dropped because the two clocks have no fixed phase.
set_max_delay 7.5 -ignore_clock_latency -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# The reset reaches the fb_clk counter asynchronously. Reset holds bias_en low, so the ring is stopped or
# stopping when it is released, and the first count is read only when the search starts 96 cycles later.
# Bound the net by half a reference period and drop its removal check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks fb_clk]
set_false_path -hold -from [get_ports rst_n] -to [get_clocks fb_clk]

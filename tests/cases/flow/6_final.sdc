# Final constraints in the form that the flow writes them, cut down to the clock and the derates
###############################################################################
# Created by write_sdc
###############################################################################
current_design asaro_ctrl
create_clock -name ref_clk -period 20.0000 [get_ports {ref_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500

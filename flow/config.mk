# Stock flow settings for asaro_ctrl on sky130hd; ASARO_ROOT is set by flow/run_flow.py
export DESIGN_NAME = asaro_ctrl
export DESIGN_NICKNAME = asaro_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(ASARO_ROOT)/rtl/asaro_pkg.sv \
                       $(ASARO_ROOT)/rtl/asaro_fb_counter.sv \
                       $(ASARO_ROOT)/rtl/asaro_monitor.sv \
                       $(ASARO_ROOT)/rtl/asaro_ctrl.sv
export SDC_FILE = $(ASARO_ROOT)/flow/asaro_ctrl.sdc

# slow and fast corners, repaired together
SKY130_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export ABC_AREA = 0

# Global routing takes met1 at half its tracks, where the platform takes every layer at 80%. The cells'
# pins and rails crowd met1, and at 80% the detailed router started from half again as many violations.
export FASTROUTE_TCL = $(ASARO_ROOT)/flow/fastroute.tcl

# The detailed router reuses the access points that global routing found, rather than spend the same
# two CPU-minutes again on the kit's li1 pins.
export DETAILED_ROUTE_ARGS = -no_pin_access -verbose 1 -drc_report_iter_step 5

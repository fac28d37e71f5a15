export DESIGN_NAME = march_bist
export DESIGN_NICKNAME = march_bist
export PLATFORM = sky130hd

export VERILOG_FILES = $(GIRB_ROOT)/rtl/march_bist.sv
export SDC_FILE = $(GIRB_ROOT)/flow/march_bist.sdc
export SYNTH_HDL_FRONTEND = slang

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The kit has no 1.62 V or 1.98 V view. At 1.60 V the -40 C view is slower than the 100 C one (setup 1.68 ns
# against 1.90 ns on this engine), and at 1.95 V the -40 C view is the faster one for hold.
export SKY130HD_LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

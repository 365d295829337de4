# hs_ctrl on sky130hd through the stock OpenROAD flow
FLOW_SOURCES := $(patsubst %/,%,$(dir $(realpath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR := $(FLOW_SOURCES)/../rtl
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = hs_ctrl
export DESIGN_NICKNAME = hs_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(addprefix $(RTL_DIR)/,hs_pkg.sv hs_reset_sync.sv hs_prbs7_gen.sv hs_tx_gearbox.sv hs_tx_lane.sv \
  hs_tx_seq.sv hs_rx_fifo.sv hs_rx_gearbox.sv hs_prbs7_check.sv hs_train.sv hs_rx_lane.sv hs_rx_seq.sv hs_regs.sv hs_ctrl.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_SOURCES)/hs_ctrl.sdc

# Yosys runs its passes module by module, and no full-adder extraction is made
# for the small counters here. Flat and with it, Yosys had not finished
# the design after 11 minutes on this machine.
export SYNTH_HIERARCHICAL = 1
export ADDER_MAP_FILE :=

# The area script maps in one round where the speed script takes five, and the
# 4 ns word and gearbox clocks leave room for it.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 4000

# each lane FIFO is 8 words of 16 bits, kept as flops
export SYNTH_MEMORY_MAX_BITS = 128

# slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.0

# floorplan and placement
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.60
export TNS_END_PERCENT = 100

# per-corner slack after extraction
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_report.tcl

export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sar_logic.sv)
export SDC_FILE = $(FLOW_DIR)/sar_logic.sdc

# CORNERS
# Repair works on both corners at once, with a hold margin for the one-corner
# timing that follows the flow.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# SYNTHESIS
export SYNTH_ARGS = -noabc

# OUTPUT BUDGET
# The stock flow misses the 1.5 ns output budget at the slow corner by about
# 0.5 ns, so three settings differ from it. Set flip-flops are not used, because
# their clock-to-output delay is 0.3 ns longer than that of a reset flip-flop
# followed by an inverter. Outputs leave their flip-flops without port buffers,
# which saves 0.15 ns. The clock tree is built of buf_12, which is 0.1 ns faster
# than clkbuf_16.
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_* sky130_fd_sc_hd__dfsbp_* sky130_fd_sc_hd__dfbb*
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
    -root_buf sky130_fd_sc_hd__buf_12 -buf_list sky130_fd_sc_hd__buf_12

# FLOORPLAN
# About 140 cells, so the 70 um square core is a third full.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5 5 75 75
export PLACE_DENSITY = 0.5

# RUN
# Yosys's abc hangs on a long TMPDIR.
export TMPDIR = /tmp
export NUM_CORES = 2
export OR_SEED = 7

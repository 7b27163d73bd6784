# Sequencer on sky130hd
export DESIGN_NAME     = ds_control
export DESIGN_NICKNAME = ds_control
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(DESIGN_DIR)/../rtl/ds_control.sv
export SDC_FILE           = $(DESIGN_DIR)/ds_control.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC the period in ps, because it would read the SDC's 4.0 as picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Keep the counters off the full-adder cells, which are too slow at the slow corner for repair to fix.
export ADDER_MAP_FILE :=

# Slow and fast corners
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Repair setup 0.3 ns past zero, because the path from the elapsed count to arm kept only
# 0.11 ns at the slow corner without it.
export SETUP_SLACK_MARGIN = 0.3

# Floorplan
# The core corners sit on the cell grid (0.46 um across, 2.72 um up).
export DIE_AREA  = 0 0 100 100
export CORE_AREA = 10.12 10.88 89.70 89.76

export PLATFORM        = sky130hd
export DESIGN_NAME     = heltock_dsp
export DESIGN_NICKNAME = heltock_dsp

export VERILOG_FILES = $(HELTOCK_ROOT)/rtl/heltock_dsp.sv
export SDC_FILE      = $(HELTOCK_ROOT)/flow/heltock_dsp.sdc

# SYNTHESIS
# Yosys's own Verilog reader does not take every SystemVerilog construct of
# the RTL, so the built-in slang frontend reads it. Without -noabc the slow
# corner lost about 3 ns of setup slack on the decimator's adders.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_ARGS         = -noabc

# CORNERS
# ss at 1.60 V and -40 C is the slowest library next to the 1.62 V, -40 C
# end of the supply and temperature range (slower than ss at 100 C), and ff
# at 1.95 V and -40 C is the fastest one inside the range.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# REPAIR
# Setup is repaired 0.3 ns past zero, because the last repair sees the
# global router's estimate of the wires and not the extracted ones.
export SETUP_SLACK_MARGIN = 0.3
export HOLD_SLACK_MARGIN  = 0.1
export TNS_END_PERCENT    = 100

# FIGURES
export POST_FINAL_REPORT_TCL = $(HELTOCK_ROOT)/flow/report_figures.tcl

export OR_SEED   = 1
export NUM_CORES = 2

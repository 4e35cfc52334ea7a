export DESIGN_NAME     = cam_seq
export DESIGN_NICKNAME = cam_seq
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(CAM_SEQ_ROOT)/rtl/cam_seq.sv
export SDC_FILE           = $(CAM_SEQ_ROOT)/flow/cam_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

# REPAIR
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.1

# CLOCK TREE
# The gated clock drives five registers and the gclk port. A buffered tree would put about 1 ns of
# latency at the slow corner behind the 0.3 ns input hold, so CTS leaves the gate driving its sinks.
export CTS_ARGS = -clk_nets clk -repair_clock_nets

# PORTS
# Port buffers would add about 0.25 ns at the slow corner to a 0.5 ns input setup budget.
export DONT_BUFFER_PORTS = 1

export NUM_CORES = 2

export DESIGN_NAME = frotx_seq
export PLATFORM = sky130hd
export VERILOG_FILES = $(DESIGN_DIR)/../rtl/frotx_seq.sv
export SDC_FILE = $(DESIGN_DIR)/frotx_seq.sdc

# FLOORPLAN
# The core clears one met4 and one met5 strap pitch of the platform's grid.
export DIE_AREA = 0 0 70 70
export CORE_AREA = 5 5 65 65

# CORNERS
# The specification's supply is 1.71 to 1.89 V over -40 to 85 C, and the kit's views just outside it are
# ss at 1.60 V and ff at 1.95 V, each at -40 and 100 C. At 1.60 V the cold ss view is the slower one
# (temperature inversion), so it stands for slow, and the cold ff view stands for fast. The sign-off
# timing in flow/run.sh also loads the two hot views, one at a time, and keeps the worst slack.
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# TIMING REPAIR after the tree, with propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl
export FROTX_SDC = $(SDC_FILE)

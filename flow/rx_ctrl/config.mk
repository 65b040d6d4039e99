# rx_ctrl on the stock flow

export DESIGN_NAME = rx_ctrl
export DESIGN_NICKNAME = rx_ctrl
export PLATFORM = ihp-sg13g2

CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export VERILOG_FILES = $(abspath $(CTRL_FLOW_DIR)/../../rtl/rx_ctrl.sv)
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc

# time both library corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# The core is far larger than the logic needs, because the power ring of
# TopMetal1 and TopMetal2 wants about 100 um.
export DIE_AREA = 0 0 135.84 137.34
export CORE_AREA = 17.76 17.64 118.08 119.7
export PLACE_DENSITY = 0.3

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cell grid, lighter global-route derating
export MAKE_TRACKS = $(CTRL_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(CTRL_FLOW_DIR)/fastroute.tcl

# Decap cells are left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

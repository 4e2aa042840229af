FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_CELLS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

# DESIGN
export DESIGN_NAME = mbak_cal
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/mbak_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# LIBERTY
# The kit's views, a newer revision than the platform's copies. Synthesis reads the typical one.
export LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_CELLS)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export CDL_FILE = $(KIT_CELLS)/cdl/sg13g2_stdcell.cdl

# FLOORPLAN
# A low utilisation, because the stock power grid's TopMetal1 stripes need a core of about 60 um.
export CORE_UTILIZATION = 15
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl

# PLACEMENT
# Ports are not buffered. Every port stays inside the macro, and each buffer would leak in standby.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree is held to it too.
export CTS_CLUSTER_SIZE = 8
# The smallest buffer leaks least in standby, and each drives only four flops.
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export OR_SEED = 1

# Fill without decaps, which would add to the standby current.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

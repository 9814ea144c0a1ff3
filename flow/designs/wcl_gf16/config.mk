# ORFS design config of wcl_gf16, the GF(2^4) multiplier (lab 7). Run by flow/run_block.sh
# (make capstone, the lab-7 grader), which sets WCL_SRC, WCL_OUT and WORK_HOME.
export DESIGN_NAME = wcl_gf16
export DESIGN_NICKNAME = wcl_gf16
export PLATFORM = wcl
export PLATFORM_DIR = $(WCL_OUT)/platform

export VERILOG_FILES = $(WCL_OUT)/design/wcl_gf16.v
export SDC_FILE = $(WCL_SRC)/flow/designs/wcl_gf16/constraint.sdc

# The core is sized from the cells' area (a candidate's score is its routed core area against
# the reference's), square, with a margin for the pins and the power ring of straps.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4.8

# Power-clocks and the dual-rail nets: as in wcl_block (the same scripts).
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(WCL_SRC)/flow/designs/wcl_block/pc_nets.tcl
export PRE_CTS_TCL = $(WCL_SRC)/flow/designs/wcl_block/pre_cts.tcl
export POST_CTS_TCL = $(WCL_SRC)/flow/designs/wcl_block/post_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export TNS_END_PERCENT = 100
export PLACE_DENSITY = 0.45
export SYNTH_HIERARCHICAL = 0

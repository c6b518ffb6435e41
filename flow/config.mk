# trim_sar through the stock flow on sky130hd, run by flow/flow.py, which sets LEOPIX_ROOT
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = sky130hd

# Synthesis
export VERILOG_FILES = $(LEOPIX_ROOT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export VERILOG_DEFINES = -D SKY130_CELLS
export SDC_FILE = $(LEOPIX_ROOT)/flow/constraint.sdc
export LEOPIX_SDC = $(SDC_FILE)
# The flow would take the SDC's period in nanoseconds for picoseconds.
export ABC_CLOCK_PERIOD_IN_PS = 25000

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6
export PRE_DETAIL_PLACE_TCL = $(LEOPIX_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(LEOPIX_ROOT)/flow/padding.tcl

# Clock tree and timing repair
export PRE_CTS_TCL = $(LEOPIX_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LEOPIX_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Reports
export POST_FINAL_REPORT_TCL = $(LEOPIX_ROOT)/flow/final.tcl

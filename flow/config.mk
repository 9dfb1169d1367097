# rx_digital on sky130hd, for the stock ORFS Makefile (see flow/run.sh)
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
SKY130HD_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rx_digital
export DESIGN_NICKNAME = rx_digital
export PLATFORM = sky130hd

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# rx_clock_gate places the kit's integrated clock gate, which CTS builds a tree
# behind and OpenSTA checks as a gate. Elsewhere it is a latch and an AND.
export VERILOG_DEFINES = -D RX_DIGITAL_KIT_CELLS

# ORFS drops SDC_FILE after synthesis, so the hooks read the SDC under this name
export RX_DIGITAL_SDC = $(FLOW_DIR)/constraint.sdc

# Synthesis maps against the slow corner, which binds. The platform sets
# LIB_FILES to the typical view after this file is read, hence the override.
override export LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.08

# floorplan and placement
export CORE_UTILIZATION = 45
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# One site of padding on each side of every cell leaves the detailed router
# room for the pins on met1
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# CTS's stock arguments, with the clock gates taken as plain sinks. By default
# CTS counts the tree behind each gate as its insertion delay and delays the
# whole ck250 tree to match, and the steering and trim ports then miss their
# output delay by up to 0.95 ns at ss_100C_1v60 (flow note, Problems met).
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

# word clock root buffer
export POST_SYNTH_TCL = $(FLOW_DIR)/word_clock.tcl

# Every stage reads an SDC that OpenSTA's write_sdc made, and that drops
# set_timing_derate, so the derate comes back with the wire RC at each load.
export LAYER_PARASITICS_FILE = $(FLOW_DIR)/rc_derate.tcl

# ORFS hands ABC the SDC's period as picoseconds, and ours is in nanoseconds
export ABC_CLOCK_PERIOD_IN_PS = 4000

# less global routing on met1 and met2
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# antenna margin on the global routes
export POST_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/grt_antennas.tcl
export RX_DIGITAL_ANTENNA_MARGIN = 20

# Pin access takes 4 to 13 CPU minutes on this design, and global routing has
# already stored its result in the database, so detailed routing reuses it. The
# hooks give any pin without an access point one before the router runs, and
# replace the stock antenna loop, whose new diodes would have none.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/access_points.tcl
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_DETAIL_ROUTE_TCL = $(FLOW_DIR)/routed_antennas.tcl

# metrics reports, read by nothing downstream
export SKIP_REPORT_METRICS = 1

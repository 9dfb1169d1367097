# platform wire RC, then the derate of constraint.sdc
source $::env(PLATFORM_DIR)/setRC.tcl
set_timing_derate -early 0.95
set_timing_derate -late 1.05
